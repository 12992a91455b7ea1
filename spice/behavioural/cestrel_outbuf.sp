* Behavioural stand-in: cestrel_outbuf

.subckt cestrel_outbuf IN OUT VDD VSS
Adelay IN OUT outbuf_delay
.model outbuf_delay delay(delay=12p buffer_size=20000)
.ends cestrel_outbuf
