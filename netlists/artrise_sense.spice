* Artrise sense: bias, references and the two detectors
.subckt artrise_sense VDDA VGND VVDD iref det_en nl_on vbp_nl ms_start ms_end
xbias VDDA VGND iref det_en nl_on vbp_nl tail_start tail_end ref1 ref2 bias
xref1 ref1 VGND ref_start
xref2 VDDA VGND ref2 ref_end
xcmps VDDA VGND vvdd_start ref1 tail_start det_en ms_start cmp_hyst
xcmpe VDDA VGND vvdd_end ref2 tail_end det_en ms_end cmp_hyst

* estimated wire loads
* VVDD taps run about 150 um of met2 from the header to each detector
rvs VVDD vvdd_start 4
cvs vvdd_start VGND 20f
rve VVDD vvdd_end 4
cve vvdd_end VGND 20f
.ends
