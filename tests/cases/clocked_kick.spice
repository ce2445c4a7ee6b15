kickback stand-in: 200 Ohm source into a 20 fF pin, 1 fC every 250 ps
vsrc src 0 1.2
rsrc src pin 200
cpin pin 0 20f
ikick 0 pin pulse(0 50u 100p 1p 1p 19p 250p)
.control
tran 0.5p 1.5n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(pin) v(src)
.endc
.end
