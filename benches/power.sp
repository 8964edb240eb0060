fandcf power: average power from both supplies over 200 ns holding one 600 mV pulse
.param ampmv=600 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(out)
.tran 10p 200n 0 50p
.control
run
* the ibias pin's 20 uA is taken from avdd in the fixture, so it is counted
let p = -(v(avdd) * i(vavdd) + v(dvdd) * i(vdvdd))
meas tran pavg avg p from=0 to=200n
meas tran idd_a avg i(vavdd) from=0 to=200n
let power_mw = pavg * 1e3
let iavdd_ma = -idd_a * 1e3
print power_mw iavdd_ma
.endc
.end
