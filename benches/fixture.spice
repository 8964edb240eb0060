* fandcf bench fixture: the device under test with its supplies, pin voltages and loads as
* in the architecture's port table.  The deck sets .param vth, vofs before including it.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* threshold pin: vth/10 input-referred (nominal 50 mV for 5 mV); offset pin: trim
vvth vth 0 {vth}
vvofs vofs 0 {vofs}
* reference current from the SoC into the ibias pin, taken from avdd so power counts it
iibias avdd ibias 20u
xdut inp inn vth vofs ibias dvdd out c1_mon c2_mon avdd 0 dvdd 0 fandcf
* loads: output 0.5 pF, monitors 0.1 pF each
cout out 0 0.5p
cmon1 c1_mon 0 0.1p
cmon2 c2_mon 0 0.1p
