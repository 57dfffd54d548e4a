Artrise wake from sleep, sequencer in d_cosim
.include $ROOT/benches/lane.spice
.include $ROOT/benches/header_replica.spice

* segment currents
* The replica reads each segment's channel current from the header's own terminal voltages,
* because the extracted header has no device names to probe.
erl rep_vddl 0 xcore.vddl_hdr 0 1
erv rep_vvdd 0 xcore.vvdd_hdr 0 1
er1 rep_g1 0 xcore.g1 0 1
er2 rep_g2 0 xcore.vbp_nl 0 1
er3 rep_g3 0 xcore.g3 0 1
xrep rep_vddl rep_vvdd rep_g1 rep_g2 rep_g3 header_replica

* run length; a second wake needs some 200 ns from its edge for 32 PRBS bits after ready
.param t_stop={t_sleep < 1 ? max(280e-9, t_sleep + sleep_for + 200e-9) : 280e-9}
.csparam t_stop={t_stop}

.control
set num_threads=1
save wake clk ready det_en nl_on arm post_on ms_start ms_end xcore.xsense.ref2 vvdd vgnd vddl prbs timeout t_interrupt vda#branch
save @m.xrep.xm1.msky130_fd_pr__pfet_01v8[id] @m.xrep.xm2.msky130_fd_pr__pfet_01v8[id]
save @m.xrep.xm3a.msky130_fd_pr__pfet_01v8[id] @m.xrep.xm3b.msky130_fd_pr__pfet_01v8[id]
save @m.xrep.xm3c.msky130_fd_pr__pfet_01v8[id] @m.xrep.xm3d.msky130_fd_pr__pfet_01v8[id]
save @m.xrep.xm3e.msky130_fd_pr__pfet_01v8[id]
save @r.xcore.rbd[i]
tran 20p $&t_stop 0 50p

let ref2 = v(xcore.xsense.ref2)
let i_vdda = vda#branch
let i_m1 = @m.xrep.xm1.msky130_fd_pr__pfet_01v8[id]
let i_m2 = @m.xrep.xm2.msky130_fd_pr__pfet_01v8[id]
let i_m3 = @m.xrep.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xrep.xm3b.msky130_fd_pr__pfet_01v8[id] + @m.xrep.xm3c.msky130_fd_pr__pfet_01v8[id] + @m.xrep.xm3d.msky130_fd_pr__pfet_01v8[id] + @m.xrep.xm3e.msky130_fd_pr__pfet_01v8[id]
let i_hdr = @r.xcore.rbd[i]
set wr_singlescale
set wr_vecnames
wrdata wake.dat wake clk ready det_en post_on ms_start ms_end ref2 vvdd vgnd vddl prbs i_vdda i_m1 i_m2 i_m3 i_hdr

* the timeout flag at the end of the run
let t_last = t_stop - 1n
meas tran timeout_v find timeout at=$&t_last
if timeout_v > 0.5
  echo "timeout = 1"
else
  echo "timeout = 0"
end

* the step that a sleep or reset interrupted: 1 PRE_BOOST, 2 NOISE_LIMIT, 3 POST_BOOST, 4 ACTIVE
meas tran interrupt_at find v(t_interrupt) at=1n
if interrupt_at < t_last
  meas tran nl_at find nl_on at=$&interrupt_at
  meas tran arm_at find arm at=$&interrupt_at
  meas tran post_at find post_on at=$&interrupt_at
  let step = 0
  if nl_at > 0.9 and post_at < 0.9
    let step = 2
    if arm_at > 0.9
      let step = 1
    end
  end
  if post_at > 0.9
    let step = 4
    if nl_at > 0.9
      let step = 3
    end
  end
  echo "interrupted_step = $&step"
end
.endc
.end
