* Artrise core as Verilog-A parts; the model cards come from the block fits
.subckt artrise_model VDDL VDDA VGND VVDD iref det_en nl_on arm post_on ms_start ms_end

* power path
nm1 vvdd_hdr g1 vddl_hdr model_m1
nm2 vvdd_hdr vbp_nl vddl_hdr model_m2
nm3 vvdd_hdr g3 vddl_hdr model_m3
rbd VDDL vddl_hdr {rbus}
rbv vvdd_hdr VVDD {rbus}

* segment drivers
nlt VDDL VGND arm ms_start m1_on model_latch
ng1 VDDL VGND m1_on g1 model_g1
ng2 VDDA VGND nl_on vbp_nl model_g2
ng3 VDDL VGND post_on g3 model_g3

* detectors, their references and the bias
nds VDDA VGND VVDD det_en ms_start model_start
nde VDDA VGND VVDD det_en ms_end model_end
nbs VDDA VGND det_en nl_on model_bias

* the reference current's diode
riref iref VGND {riref}
.ends
