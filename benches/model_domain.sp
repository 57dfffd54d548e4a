Artrise model fit: the gated domain's charge, window current and clocked current
* VVDD rises at 0.05 and then 0.1 V/ns with the domain in reset and the clock running, then
* holds at VDD while reset is released for the last 52 ns (13 clock periods)
.param tr1={vdd/0.05e9} tr2={vdd/0.1e9}
vvs vvs 0 pwl(0 0 4n 0 {4n+tr1} {vdd} {8n+tr1} {vdd} {10n+tr1} 0 {16n+tr1} 0
+ {16n+tr1+tr2} {vdd} 100n {vdd})
rvs vvs vvdd 1

* bench clock and the domain's reset (ready) through 50 ohm with 100 ps edges
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {44n+tr1+tr2} 0 {44.1n+tr1+tr2} {vdd})
rrst rsts ready 50

xdom vvdd 0 clk ready prbs domain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvdd clk ready vvs#branch vclk#branch
tran 20p 150n
let i_dom = -i(vvs)
let i_clk = -i(vclk)
wrdata domain.dat v(vvdd) v(clk) v(ready) i_dom i_clk
.endc
.end
