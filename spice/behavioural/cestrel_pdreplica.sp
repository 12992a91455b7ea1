* Behavioural stand-in: cestrel_pdreplica

.subckt cestrel_pdreplica IN OUT VDD VSS
Adelay IN OUT replica_delay
.model replica_delay delay(delay=7p buffer_size=20000)
.ends cestrel_pdreplica
