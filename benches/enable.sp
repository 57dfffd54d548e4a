Artrise detector enable, VVDD held low or high
.include $ROOT/netlists/artrise_sense.spice
.include $ROOT/netlists/bias.spice

.param vvdd_level=0

* supplies; VDDA is fed from VDDL
vdd vddl 0 {vdd}
vda vddl vdda 0
vgn vgnd 0 0

* reference current from its own supply
vrs rsup 0 {vdd}
irs rsup iref 10u
rrs rsup iref 10meg
crs iref 0 1p

* det_en rises at 20 ns through the sequencer's output buffer; nl_on stays low
vde des 0 pwl(0 0 20n 0 20.1n {vdd})
rde des desr 50
xb1 desr vgnd vgnd vddl vddl det_en sky130_fd_sc_hd__buf_1
vlo los 0 0
rlo los losr 50
xb2 losr vgnd vgnd vddl vddl nl_on sky130_fd_sc_hd__buf_1

* VVDD held at 0 V or at VDD, above both references, with the domain's decoupling
vvs vvs 0 {vvdd_level*vdd}
rvv vvs vvdd 100
cvv vvdd vgnd 20p
cvb vbp_nl vgnd 0.25p

* detector outputs drive the sequencer's input buffers
xb5 ms_start vgnd vgnd vddl vddl ms_start_q sky130_fd_sc_hd__buf_1
xb6 ms_end vgnd vgnd vddl vddl ms_end_q sky130_fd_sc_hd__buf_1

xsense vdda vgnd vvdd iref det_en nl_on vbp_nl ms_start ms_end artrise_sense

.control
set num_threads=1
save vddl vvdd det_en ms_start_q ms_end_q
tran 10p 60n 0 20p

* Each edge count starts from a time that no measure returns, so a failed measure reads as
* no edge. The synchronisers sample the buffered outputs at half the supply.
let vsup = -1
meas tran vsup find v(vddl) at=10n
let vhalf = vsup/2
let vvdd_ic = -1
meas tran vvdd_ic find v(vvdd) at=19n
let high = vvdd_ic gt vhalf
let false_edges = 0
let peak_mv = 0
foreach out ms_start_q ms_end_q
  let t_rise1 = -1
  let t_rise2 = -1
  let t_fall1 = -1
  meas tran t_rise1 when v($out)=$&vhalf rise=1 from=0
  meas tran t_rise2 when v($out)=$&vhalf rise=2 from=0
  meas tran t_fall1 when v($out)=$&vhalf fall=1 from=0
  let rises = (t_rise1 gt 0) + (t_rise2 gt 0)
  let falls = t_fall1 gt 0
  let false_edges = false_edges + abs(rises - high) + falls
  let v_peak = 0
  meas tran v_peak max v($out) from=0 to=60n
  if high = 0
    if v_peak*1000 > peak_mv
      let peak_mv = v_peak*1000
    end
  end
end

if vsup > 0
  echo "false_edges = $&false_edges"
  if high = 0
    echo "quiet_peak_mv = $&peak_mv"
  end
else
  echo "enable: supply measure failed"
  quit 1
end
.endc
.end
