* bias -- fandcf's bias distribution (first cut).
* ibias: 20 uA from the SoC into a diode-connected NMOS.  One 20 uA branch a block:
*   ib_comp1, ib_comp2: NMOS sinks that pull 20 uA out of each comparator's PMOS diode;
*   ib_inamp, ib_diff:  PMOS sources that push 20 uA into each NMOS block's diode.
* All devices L = 2 um: output resistance (the comparator diodes sit near avdd - 0.7 V
* while the master diode sits at one Vgs, so channel-length modulation sets the ratio
* error) and matching (Pelgrom area).  Current: 20 uA (master, from the pin) + 2 x 20 uA
* sinks + 20 uA to the PMOS diode + 2 x 20 uA sources = 100 uA from avdd, 120 uA with
* the pin's own, inside the architecture's 0.15 mA.
* Open: the comparator branches are plain mirrors of an external reference, so they do
* not yet hold gm over temperature (the architecture's bias row, review finding R11).
.subckt bias ibias ib_inamp ib_diff ib_comp1 ib_comp2 avdd avss
* master diode: W/L = 4/2 gives Vov ~ 0.15 V at 20 uA, Vgs ~ 0.7 V at tt
XMN0 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* comparator sinks: copies of the master (1:1), drains at a comparator PMOS diode
XMN1 ib_comp1 ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 ; 1:1 sink for comp1
XMN2 ib_comp2 ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 ; 1:1 sink for comp2
XMN3 pd ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 ; 1:1 sink feeding the PMOS diode
* PMOS diode and sources: W/L = 12/2 (pfet mobility ~1/3), Vov ~ 0.15 V at 20 uA
XMP0 pd pd avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.6 as=3.6 pd=24.6 ps=24.6 ; PMOS diode of the source mirror
XMP1 ib_inamp pd avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.6 as=3.6 pd=24.6 ps=24.6 ; 1:1 source into inamp's diode
XMP2 ib_diff pd avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.6 as=3.6 pd=24.6 ps=24.6 ; 1:1 source into diff's diode
.ends bias
