comp1 bench: thresholds, hysteresis, delay on the 20 mV and 600 mV ramps, supply current
* ----------------------------------------------------------------------------------------
* comp1.sp -- COMP1 alone: thresholds, hysteresis, delay, current
* ----------------------------------------------------------------------------------------
* COMP1 alone. thd - thr = 5 mV (vth = 50 mV at the pin, /10 by div10). The input is
* driven differentially at f: vd = f_p - f_n = Gf * (pin differential), Gf = 0.964 (inamp and
* followers at tt, from the integration), so the nominal trip point at f is 0.964 * 5 mV =
* 4.82 mV. Printed thresholds are pin-referred (f_p - f_n trip point / 0.964).
* Timeline of vd (at f):
*   0..50 ns     idle at 0 (c1 low): idd_ma averaged over 20..50 ns
*   50..60 ns    20 mV pulse edge: 0 -> 19.28 mV at 1.928 mV/ns, crosses 4.82 mV at 52.5 ns
*   96..121 ns   reset at -10 mV, below any falling threshold (with mismatch a die's falling
*                threshold may sit below 0 before vth is trimmed: c1 would stay high after the pulse)
*   150..160 ns  600 mV pulse edge: 0 -> 578.4 mV at 57.84 mV/ns, crosses 4.82 mV at 150.0833 ns
*   196..231 ns  reset at -10 mV
*   250..260 ns  step down to -10 mV (below any falling threshold, also with mismatch)
*   260..1460 ns slow ramp -10 -> +14 mV (0.02 mV/ns, 96x slower than the 20 mV edge): rising threshold
*   1460..2660 ns slow ramp back to -10 mV: falling threshold
* Delays run from the nominal threshold crossing (4.82 mV at f) to c1 crossing avdd/2, so the
* static threshold error is part of them.

* f common mode as the diff block's followers give it (avdd - 0.25 V - Vgs, Vgs falling with
* temperature): a fit to the integration's 0.84 V tt, 0.60 V ss_cold, 0.70 V ss_hot, 1.09 V ff_hot
* within 20 mV (bench-only behavioural source; temper is the corner's temperature)
Bcm cm 0 V = {vdd} - 1.02 + 0.0017*temper

Vavdd avdd 0 {vdd}
Vhalf half 0 {vdd/2}
* bias: 20 uA drawn out of ib, as the bias block's NMOS sink does
Iib ib 0 20u
* threshold from a div10 near avss
Vthd thd 0 5m
Vthr thr 0 0

Vd vd 0 PWL(0 0 50n 0 60n 19.28m 80n 19.28m 90n 0 95n 0 96n -10m 120n -10m 121n 0 150n 0 160n 578.4m 180n 578.4m 190n 0 195n 0 196n -10m 230n -10m 231n 0 250n 0 260n -10m 1460n 14m 2660n -10m)
Ep fp0 cm vd 0 0.5
En fn0 cm vd 0 -0.5
* source resistance of the diff block's followers (~1/gm at 0.35 mA)
Rsp fp0 f_p 200
Rsn fn0 f_n 200
* load on c1: andout input and monitor buffer
Cl c1 0 10f

Xdut f_p f_n thd thr c1 ib avdd 0 comp1

.save v(c1) v(vd) v(half) v(cm) i(Vavdd)
.tran 10p 2660n 0 0.5n

.meas tran fcm_v avg v(cm) from=20n to=50n
.meas tran iavg avg i(Vavdd) from=20n to=50n
.meas tran idd_ma param='-iavg*1000'
.meas tran t20 when v(c1)=v(half) rise=1 from=50n to=100n
.meas tran delay_20_ns param='(t20-52.5n)*1e9'
.meas tran t600 when v(c1)=v(half) rise=1 from=150n to=200n
.meas tran delay_600_ns param='(t600-150.0833n)*1e9'
.meas tran vr_f find v(vd) when v(c1)=v(half) rise=1 from=260n to=1460n
.meas tran vf_f find v(vd) when v(c1)=v(half) fall=1 from=1460n to=2660n
.meas tran vth_rise_mv param='vr_f*1000/0.964'
.meas tran vth_fall_mv param='vf_f*1000/0.964'
.meas tran hyst_mv param='(vr_f-vf_f)*1000/0.964'
.end
