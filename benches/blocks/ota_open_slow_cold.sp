* pawl_ota open loop at slow_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/xschem/pawl_ota_pair.spice
.include ../../build/xschem/pawl_ota_stages.spice
.include ../../spice/pawl_ota.spice

.param supply=1.62 vcm=0.83 tempc=-40
.include ota_open_body.spice
