* bank switch characterisation, body deck completed by sizing/switch.py

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* on: a small step across for the resistance
va a 0 dc {vx}
vb b 0 dc {vx}
xon a b high 0 vdd 0 switch

* on, b floating: what one gate adds at mid, both sides and the channel
vc c 0 dc {vx} ac 1
xfloat c d high 0 vdd 0 switch

* off, b held: what one gate adds at mid
ve e 0 dc {vx} ac 1
vg g 0 dc {vx}
xoff e g 0 high vdd 0 switch

* off across the swing, for the leakage
vh h 0 dc 0.5
vk k 0 dc 1.3
xleak h k 0 high vdd 0 switch

* one bank unit
vu u 0 dc {vx} ac 1
xunit u 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.end
