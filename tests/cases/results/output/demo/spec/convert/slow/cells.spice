* The cells of bench convert
* arccap_resamp, extracted by Magic
.subckt arccap_resamp SENSE RES
.ends
* arccap_bridge
.subckt arccap_bridge SENSE EXC
.ends
