* ==============================================================================
* filter.spice  Elliptic ladder with its CMFB loops closed
* ==============================================================================

.subckt filter inp inn outp outn vcm pbias nbias full vdd vss
xcore inp inn outp outn v1p v1n vlp vln v1p v1n vlp vln outp outn
+ vcm pbias nbias full vdd vss filter_core
.ends filter
