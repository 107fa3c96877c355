* ==============================================================================
* tspc_div16_behavioural.spice    Divide-by-16 as a smooth function of DCO phase
* ==============================================================================
* fb and tap follow the behavioural DCO's phase through tanh of a sine, so no
* event or bridge puts their edges on the time grid. The deck sets
* div16_sharpness and tap_sharpness, which give fb and tap the rise time of
* the transistor divider at the corner. clk is left unused.

.subckt tspc_div16 clk rst fb fbb tap vdd vss

* Reset gate, low while rst is high
bgate gate vss v = 0.5 * (1 - tanh((v(rst,vss) - v(vdd,vss)/2) / 0.05))

* DCO phase over 32 for fb, over 16 for tap
bfb  fb  vss v = v(vdd,vss) * v(gate,vss) * 0.5 * (1 + tanh({div16_sharpness}
+                * sin(2*pi*({dco_f_centre}*time + v(dco_deviation,vss)) / 32)))
bfbb fbb vss v = v(vdd,vss) - v(fb,vss)
btap tap vss v = v(vdd,vss) * v(gate,vss) * 0.5 * (1 + tanh({tap_sharpness}
+                * sin(2*pi*({dco_f_centre}*time + v(dco_deviation,vss)) / 16)))

.ends tspc_div16
