* return loss: the 16 segments at the loaded code, aligned, as the line sees both pads
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}

* static inputs as levels, which the logic holds: main high, every segment on main, finger code 37 (code 16, the
* code that tt loads)
vmain main 0 {vdd}
vpost post 0 0
vsel sel 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vtrim6 trim6 0 0

xseg0 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg1 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg2 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg3 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg4 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg5 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg6 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg7 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg8 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg9 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg10 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg11 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg12 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg13 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg14 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment
xseg15 main post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd 0 segment

* pad and ESD capacitance, a bench part like the channel's, so no cscale
cpad_p padp 0 200f
cpad_n padn 0 200f

* the line's settled load sets the operating point through chokes that are open at 100 MHz and above
lchoke_p padp load_p 1
lchoke_n padn load_n 1
rload_p load_p tap 50
rload_n load_n tap 50

* 1 A of ac into pad P and out of pad N, so v(padp) - v(padn) is the differential impedance
iprobe padn padp dc 0 ac 1

* ideal source beside it: 50 ohm and 200 fF a leg
rideal_p idealp 0 50
cideal_p idealp 0 200f
rideal_n idealn 0 50
cideal_n idealn 0 200f
iideal idealn idealp dc 0 ac 1

.control
op
let padp_v = v(padp)
let padn_v = v(padn)
print padp_v padn_v
ac dec 100 100meg 16g
let driver = v(padp) - v(padn)
let ideal = v(idealp) - v(idealn)
set wr_singlescale
set wr_vecnames
wrdata return_loss.txt driver ideal
rusage time
quit
.endc

.end
