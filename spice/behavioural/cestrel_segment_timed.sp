* Behavioural stand-in: one timed segment of the master line

* Each edge of IN charges a ramp toward 4 V with a time constant of 400 ps, and
* OUT takes that edge once the ramp passes DEL, so the delay is
* -400 ps ln(1 - DEL/4 V) plus a fixed part. The ramp integrates IN itself,
* which makes the edge time its centroid and keeps the delay smooth between
* time points. A ramp restarts on every edge, so the delay must stay below half
* a period. Two lags of 5 ps shape OUT like a loaded inverter edge and add a
* fixed delay, which the fit calibrates away. LOADED swings against IN a little
* after it, as the node that carries the units does, so units hung on it
* disturb the code lines as the drawn segment's do.
.subckt cestrel_segment_timed IN OUT DEL LOADED VDD VSS
* INPUT LEVEL
Bhigh high VSS V = V(IN,VSS)/sqrt(V(VDD,VSS)*V(VDD,VSS) + 1e-4)

* EDGE RAMPS
* The ramps charge through a conductance, not from a pure current, so every
* node has an operating point.
Crise rise VSS 1p
Brise VSS rise I = 1e-2*V(high) - 2.5e-3*V(rise) - 0.2*V(rise)*(1 - V(high))
Cfall fall VSS 1p
Bfall VSS fall I = 1e-2*(1 - V(high)) - 2.5e-3*V(fall) - 0.2*V(fall)*V(high)

* OUTPUT STATE
* The comparators are 10 ps wide, because a sharper switch lands between
* time points and makes the delay step by up to 1 ps.
Cstate state VSS 1p
Bstate VSS state I = 0.2*(0.5*(1 + tanh((V(rise) - V(DEL,VSS))/0.1))*(1 - V(state))
+ - 0.5*(1 + tanh((V(fall) - V(DEL,VSS))/0.1))*V(state)) - 1e-4*(V(state) - 0.5)
Clag lag VSS 1p
Blag VSS lag I = 0.2*(V(state) - V(lag))
Bout OUT VSS V = V(VDD,VSS)*V(lag)

* LOADED NODE
Cinput_lag input_lag VSS 1p
Binput_lag VSS input_lag I = 0.2*(V(high) - V(input_lag))
Cloaded_lag loaded_lag VSS 1p
Bloaded_lag VSS loaded_lag I = 0.2*(V(input_lag) - V(loaded_lag))
Bloaded LOADED VSS V = V(VDD,VSS)*(1 - V(loaded_lag))
.ends cestrel_segment_timed
