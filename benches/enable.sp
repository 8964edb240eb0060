fandcf enable: standby current, wake-up through bias-good, quiet outputs on en's edges
* ----------------------------------------------------------------------------------------
* enable.sp -- power-down and wake-up with 20 mV pulses
* ----------------------------------------------------------------------------------------
* en starts low (the operating point is the standby state), rises at ton1, falls at toff
* and rises again at ton2, so the second wake starts from a flag that en low has reset.
* A 20 mV pulse every 100 ns runs through the whole transient, 30 ns after each 100 ns
* mark, and en switches on the marks, between pulses.
* The fixture ties en to dvdd and takes ibias from avdd, so this deck has its own copy:
* the ibias current comes from a source of its own, outside the IP's supplies.
.param vth=0.05 vofs=0 ampmv=20
.param ton1=0.3u toff=2.5u ton2=3u ten=1n

* ---- supplies and pins ----
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvth vth 0 {vth}
vvofs vofs 0 {vofs}
vsoc soc 0 {vdd}
iibias soc ibias 20u
ven en 0 pwl(0 0 {ton1} 0 {ton1 + ten} {dvdd} {toff} {dvdd} {toff + ten} 0 {ton2} 0 {ton2 + ten} {dvdd})
xdut inp inn vth vofs ibias en out c1_mon c2_mon avdd 0 dvdd 0 fandcf
cout out 0 0.5p
cmon1 c1_mon 0 0.1p
cmon2 c2_mon 0 0.1p

* ---- input: a 20 mV trapezoid every 100 ns ----
vsp sp 0 pulse(1.1 {1.1 + ampmv/2000} 30n 10n 10n 30n 100n)
vsn sn 0 pulse(1.1 {1.1 - ampmv/2000} 30n 10n 10n 30n 100n)
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
.include cells/fandcf.spice

.save v(en) v(sp) v(sn) v(out) v(c1_mon) v(c2_mon) v(dvdd) i(vavdd) i(vdvdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 5.2u 0 1n
let en = v(en)
let vin = v(sp) - v(sn)
let out = v(out)
let c1m = v(c1_mon)
let c2m = v(c2_mon)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let dvdd = v(dvdd)
wrdata en.dat en vin out c1m c2m iavdd idvdd dvdd
.endc
.end
