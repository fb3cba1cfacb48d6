start-up of the reference from the zero-current state, ff
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.include iref_startup.inc
.end
