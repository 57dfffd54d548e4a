* Artrise core: the power path and the sense block
.subckt artrise_core VDDL VDDA VGND VVDD iref det_en nl_on arm post_on ms_start ms_end

* power path
xhdr vddl_hdr vvdd_hdr g1 vbp_nl g3 header
xdrv VDDL VGND arm post_on ms_start_w g1 g3 seg_driver

* bias, references and detectors
xsense VDDA VGND VVDD iref det_en nl_on vbp_nl ms_start ms_end artrise_sense

* header buses as drawn, down to the diffusion contacts, the effective resistance that M3's array
* sees at the kit's high-resistance corner (layout/header.tcl prints it; make layout compares);
* extraction of the header carries capacitance only
rbd VDDL vddl_hdr 0.404
rbv vvdd_hdr VVDD 0.404

* estimated wire loads
* ms_start crosses to the driver beside the header, about 100 um of met1
rms ms_start ms_start_w 12
cms ms_start_w VGND 12f
.ends
