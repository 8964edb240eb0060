fandcf alpha: COMP2's input capacitance over the lattice C, in the top level
* ----------------------------------------------------------------------------------------
* alpha.sp -- COMP2 input capacitance ratio, whole circuit at idle
* ----------------------------------------------------------------------------------------
* KCL at m_p, with a = v(ma) - v(m_p) across the mixer unit that ends on m_p (a pure
* resistance, its body capacitance sits at its ends) and b = v(f_p) - v(m_p) across the
* lattice C:  jw Cx v(m_p) = G a + jw C b,  so  Cx / C = Re(b/a) / Re(v(m_p)/a).
* Cx is all that m_p carries besides C: COMP2's input, the route load, the mixer's own
* capacitance at m_p.  The m_n side is the mirror image (mb, f_n).  The lattice C is read
* from the diff's own MIM instances at the corner.
.param vth=0.05 vofs=0
.include cells/fandcf.spice
.include benches/fixture.spice

* ---- differential drive around 1.1 V through the shaper's 1 kOhm ----
vcm cm 0 1.1
vd dp 0 dc 0 ac 1
esp sp cm dp 0 0.5
esn sn cm dp 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

.control
op
let m_idle_mv = (v(xdut.m_p) - v(xdut.m_n)) * 1e3
print m_idle_mv

ac lin 1 100meg 100meg

* lattice C a side, the four units as simulated
let cp = @c.xdut.xdiff.xcp1.c1[capacitance] + @c.xdut.xdiff.xcp2.c1[capacitance]
let cp = cp + @c.xdut.xdiff.xcp3.c1[capacitance] + @c.xdut.xdiff.xcp4.c1[capacitance]
let cn = @c.xdut.xdiff.xcn1.c1[capacitance] + @c.xdut.xdiff.xcn2.c1[capacitance]
let cn = cn + @c.xdut.xdiff.xcn3.c1[capacitance] + @c.xdut.xdiff.xcn4.c1[capacitance]

* alpha a side
let ap = v(xdut.xmix.ma) - v(xdut.m_p)
let bp = v(xdut.f_p) - v(xdut.m_p)
let alpha_p = real(bp / ap) / real(v(xdut.m_p) / ap)
let an = v(xdut.xmix.mb) - v(xdut.m_n)
let bn = v(xdut.f_n) - v(xdut.m_n)
let alpha_n = real(bn / an) / real(v(xdut.m_n) / an)
let alpha = alpha_p
if alpha_n > alpha_p
  let alpha = alpha_n
end

let c_lattice_p_ff = cp * 1e15
let c_lattice_n_ff = cn * 1e15
let cx_p_ff = alpha_p * c_lattice_p_ff
let cx_n_ff = alpha_n * c_lattice_n_ff
print alpha alpha_p alpha_n c_lattice_p_ff c_lattice_n_ff cx_p_ff cx_n_ff
.endc
.end
