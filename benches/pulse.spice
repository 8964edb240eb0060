* Differential trapezoid from the shaper: 1.1 V common mode, each side 1.1 V +/- A/2,
* edges of {trise}, top of {tflat}, starting at {tdel}; the shaper's modelled output
* resistance of 1 kOhm per side (noiseless: its noise belongs to the shaper).
* The deck sets .param ampmv (A in mV), tdel, trise, tflat.
vsp sp 0 pulse(1.1 {1.1 + ampmv/2000} {tdel} {trise} {trise} {tflat} 1)
vsn sn 0 pulse(1.1 {1.1 - ampmv/2000} {tdel} {trise} {trise} {tflat} 1)
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
