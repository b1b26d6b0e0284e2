* pawl_bridge: balanced-bridge reference, trimmed to 1.00 V on VREF
.include pawl_ota.spice

.subckt pawl_bridge VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF
xloops VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF NGATE NGATE VREF pawl_bridge_loops
.ends pawl_bridge

* the same circuit with the balancing loop (NGATE) and the buffer feedback (FEEDBACK)
* brought out, so that a testbench can break either loop where it closes
.subckt pawl_bridge_loops VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF OTAOUT NGATE FEEDBACK
xcore X Y A B P VSS pawl_bridge_core
xmirror VDD VSS NGATE PBIAS X Y A B NBIAS PBIAS2 pawl_mirror
xota VDD VSS PBIAS2 X Y OTAOUT KICK pawl_ota
xstartup VDD VSS PBIAS NGATE READY KICK pawl_startup
xtrim VDD VSS P TRIM0 TRIM1 TRIM2 TRIM3 TAP pawl_trim
xbuffer VDD VSS NBIAS TAP FEEDBACK VREF READY pawl_buffer
.ends pawl_bridge_loops
