* strongarm comparator on one held input, strobed after its operating point, after a rest and 10 ns later
.param code=64 vcm=0.5 diff=0 rest=2048n again=10n
.param rsource=50k chold=20f
.param first=0.5n second={first+rest} third={second+again}
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}
vcmp vddcmp 0 {vdd}

vsourcep sourcep 0 {vcm+diff/2}
vsourcen sourcen 0 {vcm-diff/2}
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
choldp inp 0 {chold}
choldn inn 0 {chold}

* strobes at first, second and third, each high for 1.5 ns
vstrobe strobeb 0 pwl(0 {vdd} {first} {vdd} {first+20p} 0 {first+1.52n} 0 {first+1.54n} {vdd}
+ {second} {vdd} {second+20p} 0 {second+1.52n} 0 {second+1.54n} {vdd}
+ {third} {vdd} {third+20p} 0 {third+1.52n} 0 {third+1.54n} {vdd})
xstrobe 0 vdd strobeb clk INVx2_ASAP7_75t_R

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
xload 0 vdd out outload INVx1_ASAP7_75t_R

.ic v(xcmp.hold)=0 v(xcmp.holdb)={vdd}

* The rest runs at large steps. A source that rings only around the strobes holds gear's step near the 2 ps of the
* comparator bench there; it touches no net of the cell.
venv env 0 pwl(0 1 {first+2n} 1 {first+2.01n} 0 {second-0.3n} 0 {second-0.29n} 1 {second+2n} 1 {second+2.01n} 0
+ {third-0.3n} 0 {third-0.29n} 1 {third+2n} 1)
bguide guide 0 v={v(env)*sin(2e11*time)}
cguide guide 0 1p
rguide guide 0 1k

* 1 Gohm shunts: without them the operating point fails at ss-cold (code 127) and ff (code 120)
.option method=gear rshunt=1e9
.tran 2p {third+1.5n} 0 1n
.meas tran decision1 find v(out) at={first+1.4n}
.meas tran decision2 find v(out) at={second+1.4n}
.meas tran decision3 find v(out) at={third+1.4n}
.meas tran trimfoot_rest find v(xcmp.trimfoot) at={second-0.05n}
.meas tran trimhelp_rest find v(xcmp.trimhelp) at={second-0.05n}
.meas tran supply_rest_na avg par('-i(vcmp)*1e9') from={second-0.25n} to={second-0.05n}

.control
run
.endc
.end
