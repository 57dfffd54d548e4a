* Artrise core: wires the six leaf blocks
.subckt artrise_core VDDL VDDA VGND VVDD iref det_en nl_on arm post_on ms_start ms_end

* power path
xhdr vddl_hdr vvdd_hdr g1 vbp_nl g3 header
xdrv VDDL VGND arm post_on ms_start_w g1 g3 seg_driver

* bias, references and detectors
xbias VDDA VGND iref det_en nl_on vbp_nl tail_start tail_end ref1 ref2 bias
xref1 ref1 VGND ref_start
xref2 VDDA VGND ref2 ref_end
xcmps VDDA VGND vvdd_start ref1 tail_start det_en ms_start cmp_hyst
xcmpe VDDA VGND vvdd_end ref2 tail_end det_en ms_end cmp_hyst

* estimated wire loads
* header buses: 0.35 ohm of met1 to met4 on each side is M3's metal budget (0.7 ohm in all)
rbd VDDL vddl_hdr 0.35
rbv vvdd_hdr VVDD 0.35
* VVDD taps run about 150 um of met2 from the header to each detector
rvs VVDD vvdd_start 4
cvs vvdd_start VGND 20f
rve VVDD vvdd_end 4
cve vvdd_end VGND 20f
* ms_start crosses to the driver beside the header, about 100 um of met1
rms ms_start ms_start_w 12
cms ms_start_w VGND 12f
* vbp_nl runs about 200 um of met2 along M2's fingers
cvb vbp_nl VGND 25f
.ends
