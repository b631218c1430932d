tail node of the npn13G2 pair at fast_hot, before oscillation
* run from this folder with .spiceinit of the kit beside it:
*   PDK=ihp-sg13g2 ngspice -b tail_node.sp
* both bases at VCC, so each emitter sits one Vbe below it at 1 mA

.lib cornerHBT.lib hbt_bcs
.temp 125

VCC VCC 0 1.32
XQ1 VCC VCC TAIL 0 npn13G2 Nx=4
XQ2 VCC VCC TAIL 0 npn13G2 Nx=4
ITAIL TAIL 0 2m

.control
op
print v(tail)
.endc
.end
