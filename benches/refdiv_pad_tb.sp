* refdiv against pad P: the 16 segments into the line's dc load and into an open line, and the replica into
* refdiv, in both data states at every trim code
.include header.spice
.include cells.spice
.include parts.spice
.include segments.spice

vdd vdd 0 {vdd}
vdivider_high vdd_divider_high 0 {vdd}
vdivider_low vdd_divider_low 0 {vdd}

* static inputs as levels, as in the segment dc bench
vfinger0 finger0 0 0
btrim0 trim0 0 v={vdd}*v(finger0)
vfinger1 finger1 0 0
btrim1 trim1 0 v={vdd}*v(finger1)
vfinger2 finger2 0 0
btrim2 trim2 0 v={vdd}*v(finger2)
vfinger3 finger3 0 0
btrim3 trim3 0 v={vdd}*v(finger3)
vfinger4 finger4 0 0
btrim4 trim4 0 v={vdd}*v(finger4)
vfinger5 finger5 0 0
btrim5 trim5 0 v={vdd}*v(finger5)
vfinger6 finger6 0 0
btrim6 trim6 0 v={vdd}*v(finger6)
vmain_high main_high 0 {vdd}
vmain_low main_low 0 0
vpost post 0 0
vsel sel 0 0
ven en 0 {vdd}

* the 16 segments as one copy with m = 16, into the channel (its far-end terminations set the dc load) and into
* the channel with its far end open
xdrive_high main_high post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp_high padn_high vdd 0 segment_x16
xline_high padp_high padn_high far_p_high far_n_high channel
xdrive_low main_low post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp_low padn_low vdd 0 segment_x16
xline_low padp_low padn_low far_p_low far_n_low channel
xopen_high main_high post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 open_p_high open_n_high vdd 0 segment_x16
xopen_line_high open_p_high open_n_high open_far_p_high open_far_n_high channel_open
xopen_low main_low post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 open_p_low open_n_low vdd 0 segment_x16
xopen_line_low open_p_low open_n_low open_far_p_low open_far_n_low channel_open

* replica and refdiv as tutla_tx connects them, the divider on supplies of its own for its current
xreplica_high main_high en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep_high vdd 0 replica
xrefdiv_high rep_high en ref_high vcm_high vdd_divider_high 0 refdiv
xreplica_low main_low en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep_low vdd 0 replica
xrefdiv_low rep_low en ref_low vcm_low vdd_divider_low 0 refdiv

* 1 Gohm at every node: without it the first operating point at ff-rc-high had not converged after 5 CPU minutes;
* it moves the reference by about 0.01 mV
.options noopiter gminsteps=0 rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
set appendwrite
compose fingers values 3 4 5 7 9 11 13 15 17 19 22 24 26 28 31 34 37 40 43 46 49 52 56 60 64 69 74 80 86 92 102 114
let count = 0
while count < 32
  let word = fingers[count]
  let bit0 = (word - 2*floor(word/2))
  let bit1 = (floor(word/2) - 2*floor(word/4))
  let bit2 = (floor(word/4) - 2*floor(word/8))
  let bit3 = (floor(word/8) - 2*floor(word/16))
  let bit4 = (floor(word/16) - 2*floor(word/32))
  let bit5 = (floor(word/32) - 2*floor(word/64))
  let bit6 = (floor(word/64) - 2*floor(word/128))
  alter vfinger0 dc = $&bit0
  alter vfinger1 dc = $&bit1
  alter vfinger2 dc = $&bit2
  alter vfinger3 dc = $&bit3
  alter vfinger4 dc = $&bit4
  alter vfinger5 dc = $&bit5
  alter vfinger6 dc = $&bit6
  op
  let code = count
  let finger_word = word
  let pad_high = v(padp_high)
  let pad_low = v(padp_low)
  let open_high = v(open_p_high)
  let open_low = v(open_p_low)
  let rep_high = v(rep_high)
  let rep_low = v(rep_low)
  let ref_high = v(ref_high)
  let ref_low = v(ref_low)
  let supply = v(vdd)
  let divider_high = -i(vdivider_high)
  let divider_low = -i(vdivider_low)
  * off output devices: the pull-down while pad P is high, the pull-up while it is low
  let segments_off_high = @n.xdrive_high.ndown_p[ids]
  let segments_off_low = @n.xdrive_low.nup_p[ids]
  let replica_off_high = @n.xreplica_high.ndown_p[ids]
  let replica_off_low = @n.xreplica_low.nup_p[ids]
  wrdata refdiv_pad.txt code finger_word pad_high pad_low open_high open_low rep_high rep_low ref_high ref_low supply divider_high divider_low segments_off_high segments_off_low replica_off_high replica_off_low
  unset wr_vecnames
  setplot const
  destroy all
  let count = count + 1
end
rusage
.endc
.end
