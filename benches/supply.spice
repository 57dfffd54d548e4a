* Artrise bench supplies: board rails behind the package, VDDA ammeter, reference current

* board supply and package
vbrd brd 0 {vdd}
rpv brd pv 0.217
lpv pv vddl 8.18n
cpv vddl 0 5.32p
rpg 0 pg 0.217
lpg pg vgnd 8.18n
cpg vgnd 0 5.32p
vda vddl vdda 0

* reference current from its own supply, outside the lane's VDD current
vrs rsup 0 {vdd}
irs rsup iref 10u
rrs rsup iref 10meg
crs iref 0 1p
