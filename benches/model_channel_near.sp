* model channel: near-end pad P against the open-circuit source for each far-end termination, at the odd harmonics
* of the calibration square wave (half period 256 ns), from a source behind 50 ohm a leg
.param half=256e-9 harmonics=1024
.include header.spice
.include parts.spice

.subckt drive np nn
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac 0.5 180
rp sp np 50
rn sn nn 50
.ends

xdrive_short nshort_p nshort_n drive
xline_short nshort_p nshort_n fshort_p fshort_n channel_term rterm=1m
xdrive_25 n25_p n25_n drive
xline_25 n25_p n25_n f25_p f25_n channel_term rterm=25
xdrive_35 n35_p n35_n drive
xline_35 n35_p n35_n f35_p f35_n channel_term rterm=35
xdrive_40 n40_p n40_n drive
xline_40 n40_p n40_n f40_p f40_n channel_term rterm=40
xdrive_45 n45_p n45_n drive
xline_45 n45_p n45_n f45_p f45_n channel_term rterm=45
xdrive_50 n50_p n50_n drive
xline_50 n50_p n50_n f50_p f50_n channel
xdrive_55 n55_p n55_n drive
xline_55 n55_p n55_n f55_p f55_n channel_term rterm=55
xdrive_60 n60_p n60_n drive
xline_60 n60_p n60_n f60_p f60_n channel_term rterm=60
xdrive_70 n70_p n70_n drive
xline_70 n70_p n70_n f70_p f70_n channel_term rterm=70
xdrive_100 n100_p n100_n drive
xline_100 n100_p n100_n f100_p f100_n channel_term rterm=100
xdrive_200 n200_p n200_n drive
xline_200 n200_p n200_n f200_p f200_n channel_term rterm=200
xdrive_open nopen_p nopen_n drive
xline_open nopen_p nopen_n fopen_p fopen_n channel_open

.ac lin {harmonics} {1/(2*half)} {(2*harmonics-1)/(2*half)}
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_channel_near.txt v(nshort_p) v(n25_p) v(n35_p) v(n40_p) v(n45_p) v(n50_p) v(n55_p) v(n60_p) v(n70_p) v(n100_p) v(n200_p) v(nopen_p)
rusage
.endc
.end
