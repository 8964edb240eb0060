mixer branch match bench: the two branches' resistances, one mismatch sample a run
* ----------------------------------------------------------------------------------------
* mixmatch.sp -- the mixer's two branches' match
* ----------------------------------------------------------------------------------------
* Branch A runs f_n -> m_p, branch B f_p -> m_n (two 750 ohm units each). Each branch gets
* 0.1 V across it, far ends held by 0 V sources whose currents give the resistances;
* match_pct = (R_A - R_B) / mean(R_A, R_B) x 100, signed.
* Run: signoff sim signoff/mix.toml mixmatch --corner tt --samples 30 (sigma: the mix_match
* row); on the extracted layout under signoff run signoff/mix.toml.

.param vdd=1.8

* drive 0.1 V at both near ends; the bias point (0.5 V) keeps every terminal above the
* substrate as in the circuit, where the lattice nodes sit near 0.6 V
vfn f_n 0 0.6
vfp f_p 0 0.6
vmp m_p 0 0.5
vmn m_n 0 0.5
xdut f_p f_n m_p m_n 0 mix

.control
op
let r_a = 0.1 / abs(i(vmp))
let r_b = 0.1 / abs(i(vmn))
let match_pct = (r_a - r_b) / ((r_a + r_b) / 2) * 100
print r_a r_b match_pct
.endc
.end
