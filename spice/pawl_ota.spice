* balancing ota: input pair and the stages around it
.subckt pawl_ota VDD VSS PBIAS2 INP INM OUT KICK
xpair INP INM D1 D2 TAIL VSS pawl_ota_pair
xstages VDD VSS PBIAS2 TAIL D1 D2 OUT KICK pawl_ota_stages
.ends pawl_ota
