* bank switch characterisation, body deck completed by sizing/switch.py

* low-threshold transmission gate, junction rule ad = as = w x 0.29 um, pd = ps = 2 (w + 0.29 um)
.subckt switch a b on off vdd vss wn=0.42 wp=0.84
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.42 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* on: a small step across for the resistance, and a at ac 1 with b held for its capacitance
va a 0 dc {vx} ac 1
vb b 0 dc {vx}
xon a b high 0 vdd 0 switch

* off: the floating side's capacitance to ground
vc c 0 dc {vx} ac 1
vd d 0 dc {vx}
xoff c d 0 high vdd 0 switch
.end
