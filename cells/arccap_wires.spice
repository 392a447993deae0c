* =============================================================================
* arccap_wires.spice  --  estimated wire loads between converter blocks
* =============================================================================

* Plain capacitors to ground for routing that is not drawn yet. Each value is
* an estimate for a compact floorplan (about 0.1 fF/um of minimum-width metal
* over substrate), and the subcircuit is dropped once a block is extracted.

.subckt arccap_wires SENSE RES TOP VREF EXC CMPIN VSS

* summing node: C2, CDAC and sensor pad routing, 300 um
Csense  SENSE  VSS  30f

* residue: op-amp output to the SMP switch, 150 um
Cres    RES    VSS  15f

* fine CDAC top plate to comparator, 80 um; counted in the attenuation
Ctop    TOP    VSS  8f

* reference: bump to the op-amp, the comparator and the reset T-switch
Cvref   VREF   VSS  40f

* excitation pad route inside the core
Cexc    EXC    VSS  30f

* comparator output to its interface cell
Ccmp    CMPIN  VSS  3f

.ends arccap_wires
