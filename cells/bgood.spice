* ----------------------------------------------------------------------------------------
* bgood.spice -- bias-good flag that gates the AND and monitors
* ----------------------------------------------------------------------------------------
.subckt bgood ib en bg avdd avss dvdd dvss

* ---- delay capacitor ----
* The bias block clamps ib to avss until its core runs, then pushes ~2 uA into it.
* 1.5 pF: bg rises 0.75 to 1.1 us after the core at full supply, short enough for a 2 us wake
XC1 ib avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32

* ---- trip inverter with snap ----
* Every stage is skewed towards "not good": at a supply under the thresholds the strong
* device wins on leakage, so bg reads low until both supplies are up.
* strong, low-Vth pull-up: gb follows avdd while ib sits at avss
XT1P gb ib avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-down, L = 2 limits the crowbar current while ib crosses the trip point
XT1N gb ib avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* snap: pulls ib to avdd once gb falls, so the crossing is fast and the charge branch then idles
XF ib gb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- good, avdd domain ----
* ga is the only net that crosses to dvdd, so ga at 0 V must read "not good"
* weak pull-up, 0.84/0.5: ga rises only once gb is well down
XT2P ga gb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* strong pull-down, 0.84/0.15 against XT2P's L = 0.5: ga stays low while gb is mid-rail
XT2N ga gb avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- dvdd buffer ----
* strong pull-up, 1.68/0.15: bgb high (not good) while ga is low or uncertain
XB1P bgb ga dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* weak pull-down, 0.42/0.5: flips only once ga is well up
XB1N bgb ga dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- bg = good and en, a NOR of bgb and en's inverse ----
* en low must drop bg at once: the comparators' outputs go high as their bias dies, long
* before the bias-good capacitor has been emptied.
XB3P enx en dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its NMOS half, half the PMOS width: enx only drives XB4P and XB4N
XB3N enx en dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak pull-up, 0.84/0.5: bg rises only once bgb is well down
XB2P bgs bgb dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its series partner on enx, 1.68/0.15 so the stack keeps XB2P's strength
XB4P bg enx bgs dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* strong pull-down, 0.84/0.15: holds bg low while bgb is high or uncertain; bg drives four gates in andout
XB2N bg bgb dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* pull-down on enx, as XB2N
XB4N bg enx dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends bgood
