* Artrise core: the power path and the sense block
.subckt artrise_core VDDL VDDA VGND VVDD iref det_en nl_on arm post_on ms_start ms_end

* power path
xhdr vddl_hdr vvdd_hdr g1 vbp_nl g3 header
xdrv VDDL VGND arm post_on ms_start_w g1 g3 seg_driver

* bias, references and detectors
xsense VDDA VGND VVDD iref det_en nl_on vbp_nl ms_start ms_end artrise_sense

* estimated wire loads
* header buses: 0.35 ohm of met1 to met4 on each side is M3's metal budget (0.7 ohm in all)
rbd VDDL vddl_hdr 0.35
rbv vvdd_hdr VVDD 0.35
* ms_start crosses to the driver beside the header, about 100 um of met1
rms ms_start ms_start_w 12
cms ms_start_w VGND 12f
* vbp_nl runs about 200 um of met2 along M2's fingers
cvb vbp_nl VGND 25f
.ends
