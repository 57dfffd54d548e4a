Artrise wake from sleep, sequencer in d_cosim
.include $ROOT/benches/lane.spice

.control
set num_threads=1
save wake clk ready det_en nl_on arm post_on ms_start ms_end xcore.ref2 vvdd vgnd vddl prbs timeout t_interrupt vda#branch
save @m.xcore.xhdr.xm1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xhdr.xm2.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xhdr.xm3a.msky130_fd_pr__pfet_01v8[id] @m.xcore.xhdr.xm3b.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xhdr.xm3c.msky130_fd_pr__pfet_01v8[id] @m.xcore.xhdr.xm3d.msky130_fd_pr__pfet_01v8[id]
tran 20p 280n 0 50p

let ref2 = v(xcore.ref2)
let i_vdda = vda#branch
let i_m1 = @m.xcore.xhdr.xm1.msky130_fd_pr__pfet_01v8[id]
let i_m2 = @m.xcore.xhdr.xm2.msky130_fd_pr__pfet_01v8[id]
let i_m3 = @m.xcore.xhdr.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xhdr.xm3b.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xhdr.xm3c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xhdr.xm3d.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata wake.dat wake clk ready det_en ms_start ms_end ref2 vvdd vgnd vddl prbs i_vdda i_m1 i_m2 i_m3

* the timeout flag at the end of the run
meas tran timeout_v find timeout at=279n
if timeout_v > 0.5
  echo "timeout = 1"
else
  echo "timeout = 0"
end

* the step that a sleep or reset interrupted: 1 PRE_BOOST, 2 NOISE_LIMIT, 3 POST_BOOST, 4 ACTIVE
meas tran interrupt_at find v(t_interrupt) at=1n
if interrupt_at < 279e-9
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
