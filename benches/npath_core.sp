* npath_core: path 0's hold time constant through one switch pair (the core alone)
*
* ph0 is raised at 1 ns through 50 ohm with a 40 ps edge and held (its driver turns on
* the six phase-0 switches); the other nine phases sit low through 50 ohm. Each tap
* line is fed at the taps' 0.3 V common mode through 400 ohm (the taps' R_load);
* at 5 ns tap A steps by 100 mV differential (100 ps edge). Baseband pins carry the
* next stage's 0.5 pF each. Path 0 charges with tau = 2 (400 + R_on) (C_hold + 0.25 pF).
*
* Figures
*  tau_ns  time from the step's midpoint until v(b0p)-v(b0n) reaches 63.2% of 100 mV
*  a_hold  T_slot / tau at a 300 MHz LO (T_slot 333 ps): the fraction of the way to its
*          tap that a path moves in one slot (architecture: 0.12, R6)

.param vdd=1.2

vdd_c vdd 0 {vdd}
vph0 p0s 0 pulse(0 {vdd} 1n 40p 40p 1u 2u)
rph0 p0s ph0 50
rph1 ph1 0 50
rph2 ph2 0 50
rph3 ph3 0 50
rph4 ph4 0 50
rph5 ph5 0 50
rph6 ph6 0 50
rph7 ph7 0 50
rph8 ph8 0 50
rph9 ph9 0 50
vap aps 0 pwl(0 0.3 5n 0.3 5.1n 0.35)
van ans 0 pwl(0 0.3 5n 0.3 5.1n 0.25)
vtb tbs 0 0.3
rap aps ap 400
ran ans an 400
rbp tbs bp 400
rbn tbs bn 400
rcp tbs cp 400
rcn tbs cn 400
xc vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ap an bp bn cp cn
+ b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n npath_core
cl0p b0p 0 0.5p
cl0n b0n 0 0.5p
cl1p b1p 0 0.5p
cl1n b1n 0 0.5p
cl2p b2p 0 0.5p
cl2n b2n 0 0.5p
cl3p b3p 0 0.5p
cl3n b3n 0 0.5p
cl4p b4p 0 0.5p
cl4n b4n 0 0.5p
* 100 Mohm from each baseband pin to the taps' common mode: a DC path for the operating
* point of the paths that stay off (its time constant, 50 us, changes nothing in 30 ns)
rd0p b0p tbs 100meg
rd0n b0n tbs 100meg
rd1p b1p tbs 100meg
rd1n b1n tbs 100meg
rd2p b2p tbs 100meg
rd2n b2n tbs 100meg
rd3p b3p tbs 100meg
rd3n b3n tbs 100meg
rd4p b4p tbs 100meg
rd4n b4n tbs 100meg

.control
set num_threads=1
tran 5p 30n
let vb0 = v(b0p) - v(b0n)
meas tran t63 when vb0=0.0632 rise=1
let tau = t63 - 5.05e-9
let tau_ns = 1e9*tau
let a = 333.33e-12/tau
echo "tau_ns = $&tau_ns"
echo "a_hold = $&a"
.endc
.end
