Artrise header alone, ACTIVE gate levels, 10 mA on VVDD
.include $ROOT/benches/supply.spice

* ACTIVE gate levels: M1 off at VDDL, M2 parked at VDDA (joined to VDDL), M3 on at VGND
rg1 vddl g1 50
rg2 vddl g2 50
rg3 vgnd g3 50

* drawn bus metal, as rbd and rbv in the core netlist (layout/header.tcl prints them)
rbd vddl vddl_hdr 0.404
rbv vvdd_hdr vvdd 0.404
xhdr vddl_hdr vvdd_hdr g1 g2 g3 header

iload vvdd vgnd 10m

.control
set num_threads=1
save vddl vvdd vgnd
tran 1n 200n

* Every measure starts from a value it cannot return, so a failed one is caught before printing.
let vddl_end = -1
let vvdd_end = -1
meas tran vddl_end avg vddl from=100n to=200n
meas tran vvdd_end avg vvdd from=100n to=200n
if vddl_end > 0 and vvdd_end > 0
  let drop_mv = (vddl_end - vvdd_end)*1000
  echo "drop_mv = $&drop_mv"
else
  echo "drop: measures failed"
  quit 1
end
.endc
.end
