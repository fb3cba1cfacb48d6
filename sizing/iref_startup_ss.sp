start-up of the reference from the zero-current state, ss
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.include iref_startup.inc
.end
