start-up of the reference from the zero-current state, tt
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include iref_startup.inc
.end
