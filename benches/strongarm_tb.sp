* strongarm comparator with held inputs, strobed four times
.param code=64 vcm=0.5 diff1=20m diff2=-20m diff3=20m diff4=-20m strobes=4 step=2p
.param start=0.5n decide=1.4n stop=1
.param rsource=50k chold=20f
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}
vcmp vddcmp 0 {vdd}

* held detector outputs; each source settles for 7.4 time constants before the next strobe
vsourcep sourcep 0 pwl(0 {vcm+diff1/2} 2.5n {vcm+diff1/2} 2.6n {vcm+diff2/2} 12.5n {vcm+diff2/2} 12.6n {vcm+diff3/2}
+ 22.5n {vcm+diff3/2} 22.6n {vcm+diff4/2})
vsourcen sourcen 0 pwl(0 {vcm-diff1/2} 2.5n {vcm-diff1/2} 2.6n {vcm-diff2/2} 12.5n {vcm-diff2/2} 12.6n {vcm-diff3/2}
+ 22.5n {vcm-diff3/2} 22.6n {vcm-diff4/2})
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
choldp inp 0 {chold}
choldn inn 0 {chold}

* strobes from start (0.5, 10.5, 20.5 and 30.5 ns), high for 1.5 ns
vstrobe strobeb 0 pulse({vdd} 0 {start} 20p 20p 1.5n 10n)
xstrobe 0 vdd strobeb clk INVx2_ASAP7_75t_R

* trim bits, trim6 most significant
.func bit(k) {floor(code/2**k)-2*floor(code/2**(k+1))}
vtrim0 trimb0 0 {vdd*(1-bit(0))}
vtrim1 trimb1 0 {vdd*(1-bit(1))}
vtrim2 trimb2 0 {vdd*(1-bit(2))}
vtrim3 trimb3 0 {vdd*(1-bit(3))}
vtrim4 trimb4 0 {vdd*(1-bit(4))}
vtrim5 trimb5 0 {vdd*(1-bit(5))}
vtrim6 trimb6 0 {vdd*(1-bit(6))}
xtrim0 0 vdd trimb0 trim0 INVx2_ASAP7_75t_R
xtrim1 0 vdd trimb1 trim1 INVx2_ASAP7_75t_R
xtrim2 0 vdd trimb2 trim2 INVx2_ASAP7_75t_R
xtrim3 0 vdd trimb3 trim3 INVx2_ASAP7_75t_R
xtrim4 0 vdd trimb4 trim4 INVx2_ASAP7_75t_R
xtrim5 0 vdd trimb5 trim5 INVx2_ASAP7_75t_R
xtrim6 0 vdd trimb6 trim6 INVx2_ASAP7_75t_R

xcmp inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 out vddcmp 0 strongarm

* the sequencer flop input stands in as a kit inverter
xload 0 vdd out outload INVx1_ASAP7_75t_R

* Start the latch at out = 0, because the operating point otherwise lands on its metastable point.
.ic v(xcmp.hold)=0 v(xcmp.holdb)={vdd}

* Gear at 2 ps or less: trapezoidal rings on the tail node, and larger steps stall at the strobe edge.
* 1 Gohm shunts: without them the operating point fails at ss-cold (code 127) and ff (code 120)
.option method=gear rshunt=1e9
* a single decision may start at 0.1 ns and stop once out has settled
.tran {step} {min(stop, 10n*strobes-7.6n)}
.meas tran decision1 find v(out) at={start+decide}
.meas tran supply_low_na avg par('-i(vcmp)*1e9') from=0.1n to=0.4n
.meas tran supply_high_ua avg par('-i(vcmp)*1e6') from=1.7n to=1.9n

.control
set wr_singlescale
run
wrdata strongarm_tb.txt v(clk) v(out) v(inp) v(inn) i(vcmp) v(sourcep) v(sourcen)
.endc
.end
