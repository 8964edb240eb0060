* inamp block bench: DC transfer, headroom, supply current and noise of cells/inamp.spice
* ----------------------------------------------------------------------------------------
* inamp.sp -- input stage: transfer, headroom, current, noise
* ----------------------------------------------------------------------------------------
* Prints: gain (small-signal G = d(o_p-o_n)/d(inp-inn) at 0), compression_pct
* (100*(1 - G600/G), G600 = (o_p-o_n)/(inp-inn) at 600 mV), tail_v (tail node with
* the gates at 1.4/0.8 V), ocm_v (output common mode at balance), idd_ma (avdd
* current at balance, ib excluded), inoise_nv (input-referred noise density at
* 10 MHz, nV/rtHz), vos_mv (input-referred offset, mismatch runs only: 0 without).

.param vcm=1.1
vdd avdd 0 {vdd}
vss avss 0 0
* bench bias: ideal 20 uA into ib (the bias block's PMOS source in the product)
vbb bsup 0 {vdd}
ibias bsup ib 20u
* differential input: inp = vcm + vd/2, inn = vcm - vd/2
vcm cm 0 {vcm}
vd d 0 dc 0 ac 1
ep inp cm d 0 0.5
en inn cm d 0 -0.5

xdut inp inn o_p o_n ib avdd avss inamp

.control
set num_threads=1
dc vd -0.6 0.6 0.01
let vo = v(o_p) - v(o_n)
meas dc vop find vo at=0.01
meas dc von find vo at=-0.01
meas dc vo600 find vo at=0.6
meas dc vo0 find vo at=0
meas dc tail600 find v(xdut.tail) at=0.6
meas dc ocm0 find v(o_p) at=0
meas dc idd0 find i(vdd) at=0
let g0 = (vop - von) / 0.02
let g600 = vo600 / 0.6
let cmp = 100 * (1 - g600 / g0)
let idd = -1000 * idd0
let vos = floor(-1e6 * vo0 / g0 + 0.5) / 1000
echo "gain = $&g0"
echo "compression_pct = $&cmp"
echo "tail_v = $&tail600"
echo "ocm_v = $&ocm0"
echo "idd_ma = $&idd"
echo "vos_mv = $&vos"
noise v(o_p,o_n) vd lin 1 10meg 10meg
setplot noise1
let inv = 1e9 * inoise_spectrum
echo "inoise_nv = $&inv"
.endc
.end
