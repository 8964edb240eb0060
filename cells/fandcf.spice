* ----------------------------------------------------------------------------------------
* fandcf.spice -- top level of the discriminator, instances only
* ----------------------------------------------------------------------------------------
* Differentiation constant-fraction discriminator, top level: instances only.
* Ports as the architecture's port table.
.subckt fandcf inp inn vth vofs ibias en out c1_mon c2_mon avdd avss dvdd dvss
xbias  ibias en ib_inamp ib_diff ib_comp1 ib_comp2 ib_good avdd avss bias
xinamp inp inn o_p o_n ib_inamp avdd avss inamp
xdiff  o_p o_n f_p f_n m_p m_n ib_diff avdd avss diff
xmix   f_p f_n m_p m_n avss mix
xdivth vth thd thr avss div10
xdivof vofs ofd ofr avss div10
xcomp1 f_p f_n thd thr c1 ib_comp1 avdd avss comp1
xcomp2 m_p m_n ofd ofr c2 ib_comp2 avdd avss comp2
xgood  ib_good en bg avdd avss dvdd dvss bgood
xand   c1 c2 bg en out c1_mon c2_mon dvdd dvss andout

* ---- route loads between blocks (estimates from the floorplan) ----
xroutes o_p o_n f_p f_n m_p m_n c1 c2 thd thr ofd ofr ib_inamp ib_diff ib_comp1 ib_comp2 ib_good
+ bg out c1_mon c2_mon avss dvss routes
.ends fandcf
