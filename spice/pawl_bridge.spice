* pawl_bridge: balanced-bridge reference, trimmed to 1.00 V on VREF
.include pawl_ota.spice

.subckt pawl_bridge VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 EN CHOP CLK CDIV0 CDIV1 VREF
xloops VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 EN CHOP CLK CDIV0 CDIV1 VREF NGATE NGATE VREF pawl_bridge_loops
.ends pawl_bridge

* the same circuit with the balancing loop (NGATE) and the buffer feedback (FEEDBACK)
* brought out, so that a testbench can break either loop where it closes
.subckt pawl_bridge_loops VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 EN CHOP CLK CDIV0 CDIV1 VREF OTAOUT NGATE FEEDBACK
xcore X Y A B P VSS pawl_bridge_core
xmirror VDD VSS NGATE PBIAS X Y A B NBIAS PBIAS2 EN pawl_mirror
xota VDD VSS PBIAS2 X Y OTAOUT KICK PH pawl_ota
xclock VDD VSS CLK CDIV0 CDIV1 CHOP EN PH pawl_chop_clock
xstartup VDD VSS PBIAS NBIAS P NGATE READY KICK EN pawl_startup
xtrim VDD VSS P TRIM0 TRIM1 TRIM2 TRIM3 TAP pawl_trim
xbuffer VDD VSS NBIAS TAP FEEDBACK VREF READY EN pawl_buffer

* estimated wire loads between blocks, until the macro is drawn: metal2 straps at about 0.08 fF/um
* (17.5 aF/um2 and 37.8 aF/um of fringe a side in the kit's Magic tech file), over the run each net
* is expected to take in a floorplan of about 300 x 300 um
* core to the OTA pair, about 150 um
cwx X VSS 12f
cwy Y VSS 12f
* mirror to the core, about 150 um, and P to the trim string, about 200 um
cwa A VSS 12f
cwb B VSS 12f
cwp P VSS 16f
* OTA output to the balancing device and the kick, about 250 um
cwngate NGATE VSS 20f
* bias lines: PBIAS to the start-up's copy, PBIAS2 to the OTA, NBIAS across to the buffer
cwpbias PBIAS VSS 12f
cwpbias2 PBIAS2 VSS 12f
cwnbias NBIAS VSS 24f
* start-up to the OTA and across to the buffer
cwkick KICK VSS 12f
cwready READY VSS 24f
* trim output to the buffer's input, about 100 um, and the buffer's output to its pin and feedback
cwtap TAP VSS 8f
cwvref VREF VSS 8f
.ends pawl_bridge_loops
