comp1 bench: thresholds, hysteresis, delay on the 20 mV and 600 mV ramps, supply current
* COMP1 alone. thd - thr = 5 mV (vth = 50 mV at the pin, /10 by div10). The input is
* driven differentially at f: vd = f_p - f_n = Gf * (pin differential), Gf = 0.6, so the
* nominal trip point at f is 0.6 * 5 mV = 3 mV. Printed thresholds are pin-referred
* (f_p - f_n trip point / 0.6).
* Timeline of vd (at f):
*   0..50 ns     idle at 0 (c1 low): idd_ma averaged over 20..50 ns
*   50..60 ns    20 mV pulse edge: 0 -> 12 mV at 1.2 mV/ns, crosses 3 mV at 52.5 ns
*   150..160 ns  600 mV pulse edge: 0 -> 360 mV at 36 mV/ns, crosses 3 mV at 150.0833 ns
*   250..260 ns  step down to -10 mV (below any falling threshold, also with mismatch)
*   260..1460 ns slow ramp -10 -> +14 mV (0.02 mV/ns, 60x slower than the 20 mV edge): rising threshold
*   1460..2660 ns slow ramp back to -10 mV: falling threshold
* Delays run from the nominal threshold crossing (3 mV at f) to c1 crossing avdd/2, so the
* static threshold error is part of them.

.param vcm = {vdd/2}
* f common mode vdd/2: 0.81 V at 1.62 V, 0.9 V at 1.8 V, 0.99 V at 1.98 V (the 0.8..1.0 V range)

Vavdd avdd 0 {vdd}
Vhalf half 0 {vdd/2}
* bias: 20 uA drawn out of ib, as the bias block's NMOS sink does
Iib ib 0 20u
* threshold from a div10 near avss
Vthd thd 0 5m
Vthr thr 0 0

Vd vd 0 PWL(0 0 50n 0 60n 12m 80n 12m 90n 0 150n 0 160n 360m 180n 360m 190n 0 250n 0 260n -10m 1460n 14m 2660n -10m)
Vcm cm 0 {vcm}
Ep fp0 cm vd 0 0.5
En fn0 cm vd 0 -0.5
* source resistance of the diff block's followers (~1/gm at 0.35 mA)
Rsp fp0 f_p 200
Rsn fn0 f_n 200
* load on c1: andout input and monitor buffer
Cl c1 0 10f

Xdut f_p f_n thd thr c1 ib avdd 0 comp1

.save v(c1) v(vd) v(half) i(Vavdd)
.tran 10p 2660n 0 0.5n

.meas tran iavg avg i(Vavdd) from=20n to=50n
.meas tran idd_ma param='-iavg*1000'
.meas tran t20 when v(c1)=v(half) rise=1 from=50n to=100n
.meas tran delay_20_ns param='(t20-52.5n)*1e9'
.meas tran t600 when v(c1)=v(half) rise=1 from=150n to=200n
.meas tran delay_600_ns param='(t600-150.0833n)*1e9'
.meas tran vr_f find v(vd) when v(c1)=v(half) rise=1 from=260n to=1460n
.meas tran vf_f find v(vd) when v(c1)=v(half) fall=1 from=1460n to=2660n
.meas tran vth_rise_mv param='vr_f*1000/0.6'
.meas tran vth_fall_mv param='vf_f*1000/0.6'
.meas tran hyst_mv param='(vr_f-vf_f)*1000/0.6'
.end
