* The cells of bench comparator_offset
* arccap_comparator
.subckt arccap_comparator INP INN
.ends
