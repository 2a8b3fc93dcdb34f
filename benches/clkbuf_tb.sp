* clkbuf into a mux4 clock load
.include header.spice
.include cells.spice
.include parts.spice
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 50p 10p 10p 115p 250p)
xdrv 0 vdd src ck INVx2_ASAP7_75t_R
xbuf ck out vdd 0 clkbuf
cload out 0 3f
.tran 0.2p 1n
.meas tran delay trig v(ck) val={vdd/2} fall=2 targ v(out) val={vdd/2} fall=2
.end
