* Behavioural stand-in: cestrel_fanout

.subckt cestrel_fanout IN OUT VDD VSS
Adelay IN OUT fanout_delay
.model fanout_delay delay(delay=9p buffer_size=20000)
.ends cestrel_fanout
