* balancing ota: input pair, choppers and the stages around them
.subckt pawl_ota VDD VSS PBIAS2 INP INM OUT KICK PH
xchop VDD VSS PH INP INM GP GM D1 D2 MIRROR FIRST pawl_chop
xpair GP GM D1 D2 TAIL VSS pawl_ota_pair
xstages VDD VSS PBIAS2 TAIL D1 D2 MIRROR FIRST OUT KICK pawl_ota_stages
.ends pawl_ota
