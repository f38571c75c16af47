# ring-oscillator model with its leak term at 30 % of the ring current, values in closed form
[inputs]
swing_v = 1.4
r_up_kohm = 7.0
r_down_kohm = 3.0
c_l_ff = 4.0
i_l_ua = 12.0
stages = 5

[expected]
# 4 fF * (7 + 3) kOhm / 2
tpd_ps = 20.0
# 1.4 V / 10 kOhm = 140 uA, plus 5 * 12 uA = 60 uA of leak
ring_current_ua = 200.0
# 60 uA of 200 uA
leak_share_pct = 30.0
