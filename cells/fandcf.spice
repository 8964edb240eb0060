* ----------------------------------------------------------------------------------------
* fandcf.spice -- top level of the discriminator, instances only
* ----------------------------------------------------------------------------------------
* Differentiation constant-fraction discriminator, top level: instances only.
* Ports as the architecture's port table.
.subckt fandcf inp inn vth vofs ibias out c1_mon c2_mon avdd avss dvdd dvss
xbias  ibias ib_inamp ib_diff ib_comp1 ib_comp2 ib_good avdd avss bias
xinamp inp inn o_p o_n ib_inamp avdd avss inamp
xdiff  o_p o_n f_p f_n m_p m_n ib_diff avdd avss diff
xmix   f_p f_n m_p m_n avss mix
xdivth vth thd thr avss div10
xdivof vofs ofd ofr avss div10
xcomp1 f_p f_n thd thr c1 ib_comp1 avdd avss comp1
xcomp2 m_p m_n ofd ofr c2 ib_comp2 avdd avss comp2
xgood  ib_good bg avdd avss dvdd dvss bgood
xand   c1 c2 bg out c1_mon c2_mon dvdd dvss andout

* ---- route loads between blocks ----
* ESTIMATE, goes when the whole IP is drawn: one load a net from the floorplan's route
* lengths (tools/floorplan.tcl prints these lines), met2 at 0.192 fF/um and met3 at
* 0.234 fF/um, both sides of a pair at the longer side's load
croute_o_p       o_p       avss   2.2f ;  10 um met2 +   1 um met3
croute_o_n       o_n       avss   2.2f ;  10 um met2 +   1 um met3
croute_f_p       f_p       avss  80.1f ; 212 um met2 + 169 um met3
croute_f_n       f_n       avss  80.1f ; 212 um met2 + 169 um met3
croute_m_p       m_p       avss   9.3f ;  38 um met2 +   8 um met3
croute_m_n       m_n       avss   9.3f ;  38 um met2 +   8 um met3
croute_c1        c1        avss  22.3f ;  18 um met2 +  81 um met3
croute_c2        c2        avss   2.1f ;  11 um met2 +   0 um met3
croute_thd       thd       avss  52.1f ; 266 um met2 +   4 um met3
croute_thr       thr       avss  52.1f ; 266 um met2 +   4 um met3
croute_ofd       ofd       avss   9.1f ;   0 um met2 +  39 um met3
croute_ofr       ofr       avss   9.1f ;   0 um met2 +  39 um met3
croute_ib_inamp  ib_inamp  avss   5.4f ;   2 um met2 +  22 um met3
croute_ib_diff   ib_diff   avss   9.1f ;  20 um met2 +  22 um met3
croute_ib_comp1  ib_comp1  avss 101.4f ; 324 um met2 + 168 um met3
croute_ib_comp2  ib_comp2  avss  74.2f ; 235 um met2 + 125 um met3
croute_ib_good   ib_good   avss  97.8f ; 408 um met2 +  83 um met3
croute_bg        bg        dvss   5.1f ;  14 um met2 +  10 um met3
croute_out       out       dvss   7.4f ;  39 um met2 +   0 um met3
croute_c1_mon    c1_mon    dvss   7.4f ;  39 um met2 +   0 um met3
croute_c2_mon    c2_mon    dvss   7.4f ;  39 um met2 +   0 um met3
.ends fandcf
