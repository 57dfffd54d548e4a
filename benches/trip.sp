Artrise detector trip points, hysteresis, headroom, bias settling and delays
.include $ROOT/netlists/artrise_sense.spice
.include $ROOT/netlists/bias.spice

* supplies; VDDA is fed from VDDL through an ammeter
vdd vddl 0 {vdd}
vda vddl vdda 0
vgn vgnd 0 0

* reference current from its own supply
vrs rsup 0 {vdd}
irs rsup iref 10u
rrs rsup iref 10meg
crs iref 0 1p

* det_en rises at 20 ns; nl_on stays low
vde des 0 pwl(0 0 20n 0 20.1n {vdd})
rde des desr 50
xb1 desr vgnd vgnd vddl vddl det_en sky130_fd_sc_hd__buf_1
vlo los 0 0
rlo los losr 50
xb2 losr vgnd vgnd vddl vddl nl_on sky130_fd_sc_hd__buf_1

* VVDD: a 1 V/us triangle from 250 ns for the static trips, then a 0.1 V/ns ramp for the delays
.param tup = {0.25u + vdd*1u}
.param tdown = {tup + vdd*1u}
.param tfast = {tdown + 0.1u}
vvs vvs 0 pwl(0 0 0.25u 0 {tup} {vdd} {tdown} 0 {tfast} 0 {tfast + vdd*10n} {vdd} 4.4u {vdd})
rvv vvs vvdd 100

* detector outputs drive the sequencer's input buffers
xb5 ms_start vgnd vgnd vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb6 ms_end vgnd vgnd vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

xsense vdda vgnd vvdd iref det_en nl_on vbp_nl ms_start ms_end artrise_sense
* M2 gate load on vbp_nl
cvb vbp_nl vgnd 0.25p

* headroom replicas
* Extraction renames the detectors' devices, so copies of the pair and loads sit on the
* labelled node voltages and give vds and vdsat instead. They load nothing in the circuit.
* In a mismatch run the copies draw offsets of their own, not those of the devices they copy.
.subckt headroom_copy vdda vgnd inp inn tail mir oa
xpn mir inn tail vgnd sky130_fd_pr__nfet_01v8_lvt w=14 l=0.38 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpp oa inp tail vgnd sky130_fd_pr__nfet_01v8_lvt w=14 l=0.38 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xld mir mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo oa mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
ehva hva vgnd vdda vgnd 1
ehsp hsp vgnd xsense.vvdd_start vgnd 1
ehsn hsn vgnd xsense.ref1 vgnd 1
ehst hst vgnd xsense.tail_start vgnd 1
ehsm hsm vgnd xsense.xcmps.mir vgnd 1
ehso hso vgnd xsense.xcmps.oa vgnd 1
xhs hva vgnd hsp hsn hst hsm hso headroom_copy
ehep hep vgnd xsense.vvdd_end vgnd 1
ehen hen vgnd xsense.ref2 vgnd 1
ehet het vgnd xsense.tail_end vgnd 1
ehem hem vgnd xsense.xcmpe.mir vgnd 1
eheo heo vgnd xsense.xcmpe.oa vgnd 1
xhe hva vgnd hep hen het hem heo headroom_copy

* bias branch replicas
* The bias is extracted too, so its tails and reference branches are copied on the labelled
* node voltages in the same way. Each tail copy solves its own ts or te node, which gives the
* tail's vds and vdsat for the headroom and its current for the settling time. The reference
* branches are copied as the bias drives them, the REF1 source from vp1 and the REF2 sink stack:
* copies of ref_start's and ref_end's diodes would read the reference voltages' settling instead,
* 3.6 and 10.1 ns at tt, which is not what bias_settle measures.
ehbi hbi vgnd iref vgnd 1
ehbe hbe vgnd det_en vgnd 1
ehbs hbs vgnd xsense.tail_start vgnd 1
xrss hbs hbe hts vgnd sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrts hts hbi vgnd vgnd sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
ehbt hbt vgnd xsense.tail_end vgnd 1
xrse hbt hbe hte vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrte hte hbi vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
ehr1 hr1 vgnd xsense.ref1 vgnd 1
ehvp hvp vgnd xsense.xbias.vp1 vgnd 1
xr1o hr1 hvp hva hva sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr2 hr2 vgnd xsense.ref2 vgnd 1
xr2s hr2 hbe hr2m vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2m hr2m hbi vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set bias_branches = ( xrts.msky130_fd_pr__nfet_01v8 xrte.msky130_fd_pr__nfet_01v8 xr1o.msky130_fd_pr__pfet_01v8 xr2m.msky130_fd_pr__nfet_01v8 )
set start_devices = ( xhs.xpn.msky130_fd_pr__nfet_01v8_lvt xhs.xpp.msky130_fd_pr__nfet_01v8_lvt xhs.xld.msky130_fd_pr__pfet_01v8_lvt xhs.xlo.msky130_fd_pr__pfet_01v8_lvt xrts.msky130_fd_pr__nfet_01v8 )
set end_devices = ( xhe.xpn.msky130_fd_pr__nfet_01v8_lvt xhe.xpp.msky130_fd_pr__nfet_01v8_lvt xhe.xld.msky130_fd_pr__pfet_01v8_lvt xhe.xlo.msky130_fd_pr__pfet_01v8_lvt xrte.msky130_fd_pr__nfet_01v8 )
save vddl vvdd det_en ms_start ms_end vda#branch
foreach branch $bias_branches
  save @m.{$branch}[id]
end
foreach dev $start_devices $end_devices
  save @m.{$dev}[vds] @m.{$dev}[vdsat]
end
tran 50p 4.4u 0 200p

* Every measure starts from a value it cannot return, so a failed one is caught before printing.
let vsup = -1
meas tran vsup find v(vddl) at=10n
let vhalf = vsup/2
let tfast = 0.35u + 2*vsup*1u

* bias settling: the last time each branch leaves 5% of its value at 240 ns
let t_det = -1
meas tran t_det when v(det_en)=$&vhalf rise=1
let settle_ok = (vsup gt 0)*(t_det gt 0)
let t_last = t_det
foreach branch $bias_branches
  let i_b = @m.{$branch}[id]
  let b_fin = 0
  meas tran b_fin find i_b at=240n
  let b_err = abs(i_b/b_fin - 1)
  let b_set = -1
  meas tran b_set when b_err=0.05 cross=last from=20n to=240n
  let settle_ok = settle_ok*(b_set gt 0)
  if b_set > t_last
    let t_last = b_set
  end
end
let bias_settle_ns = (t_last - t_det)*1e9

* detector current with VVDD at 0 V
let i_vdda = -1
meas tran i_vdda avg vda#branch from=200n to=240n
let detector_ua = i_vdda*1e6

* MS_START trips on the triangle and delay on the fast ramp
let v_rise = -1
let v_fall = -1
let t_trip = -1
let t_in = -1
let t_out = -1
meas tran v_rise find v(vvdd) when v(ms_start)=$&vhalf rise=1 from=250n
meas tran t_trip when v(ms_start)=$&vhalf rise=1 from=250n
meas tran v_fall find v(vvdd) when v(ms_start)=$&vhalf fall=1 from=250n
meas tran t_in when v(vvdd)=$&v_rise rise=1 from=$&tfast
meas tran t_out when v(ms_start)=$&vhalf rise=1 from=$&tfast
let start_ok = (v_rise gt 0)*(v_fall gt 0)*(t_trip gt 0)
let delay_start_ok = (t_in gt 0)*(t_out gt 0)
let ms_start_mv = v_rise*1000
let hysteresis_start_mv = (v_rise - v_fall)*1000
let delay_start_ns = (t_out - t_in)*1e9

* MS_START headroom, 10 ns (10 mV of ramp) before the trip, while the pair still amplifies
let t_hr = t_trip - 10n
let headroom_start_mv = 1e4
foreach dev $start_devices
  let vd = 1e3
  let vs = 1e3
  meas tran vd find @m.{$dev}[vds] at=$&t_hr
  meas tran vs find @m.{$dev}[vdsat] at=$&t_hr
  let start_ok = start_ok*(vd lt 100)*(vs lt 100)
  let h = (abs(vd) - abs(vs))*1000
  if h < headroom_start_mv
    let headroom_start_mv = h
  end
end

* MS_END trips on the triangle and delay on the fast ramp
let v_rise = -1
let v_fall = -1
let t_trip = -1
let t_in = -1
let t_out = -1
meas tran v_rise find v(vvdd) when v(ms_end)=$&vhalf rise=1 from=250n
meas tran t_trip when v(ms_end)=$&vhalf rise=1 from=250n
meas tran v_fall find v(vvdd) when v(ms_end)=$&vhalf fall=1 from=250n
meas tran t_in when v(vvdd)=$&v_rise rise=1 from=$&tfast
meas tran t_out when v(ms_end)=$&vhalf rise=1 from=$&tfast
let end_ok = (v_rise gt 0)*(v_fall gt 0)*(t_trip gt 0)
let delay_end_ok = (t_in gt 0)*(t_out gt 0)
let ms_end_mv = v_rise*1000
let hysteresis_end_mv = (v_rise - v_fall)*1000
let delay_end_ns = (t_out - t_in)*1e9

* MS_END headroom
let t_hr = t_trip - 10n
let headroom_end_mv = 1e4
foreach dev $end_devices
  let vd = 1e3
  let vs = 1e3
  meas tran vd find @m.{$dev}[vds] at=$&t_hr
  meas tran vs find @m.{$dev}[vdsat] at=$&t_hr
  let end_ok = end_ok*(vd lt 100)*(vs lt 100)
  let h = (abs(vd) - abs(vs))*1000
  if h < headroom_end_mv
    let headroom_end_mv = h
  end
end

* figures
if start_ok > 0
  echo "ms_start_mv = $&ms_start_mv"
  echo "hysteresis_start_mv = $&hysteresis_start_mv"
  echo "headroom_start_mv = $&headroom_start_mv"
else
  echo "trip: MS_START trip or headroom not measured"
end
if end_ok > 0
  echo "ms_end_mv = $&ms_end_mv"
  echo "hysteresis_end_mv = $&hysteresis_end_mv"
  echo "headroom_end_mv = $&headroom_end_mv"
else
  echo "trip: MS_END trip or headroom not measured"
end
if start_ok*end_ok > 0
  let trip_gap_mv = ms_end_mv - ms_start_mv
  let hysteresis_mv = hysteresis_start_mv
  let hysteresis_max_mv = hysteresis_end_mv
  if hysteresis_end_mv < hysteresis_mv
    let hysteresis_mv = hysteresis_end_mv
    let hysteresis_max_mv = hysteresis_start_mv
  end
  let headroom_mv = headroom_start_mv
  if headroom_end_mv < headroom_mv
    let headroom_mv = headroom_end_mv
  end
  echo "trip_gap_mv = $&trip_gap_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "hysteresis_max_mv = $&hysteresis_max_mv"
  echo "headroom_mv = $&headroom_mv"
end
if delay_start_ok > 0
  echo "delay_start_ns = $&delay_start_ns"
else
  echo "trip: MS_START delay not measured"
end
if delay_end_ok > 0
  echo "delay_end_ns = $&delay_end_ns"
else
  echo "trip: MS_END delay not measured"
end
if settle_ok > 0
  echo "bias_settle_ns = $&bias_settle_ns"
else
  echo "trip: bias settling not measured"
end
if i_vdda > 0
  echo "detector_ua = $&detector_ua"
else
  echo "trip: detector current not measured"
end
.endc
.end
