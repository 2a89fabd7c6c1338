* gmid_point: one operating point of each device kind and body connection
* ----------------------------------------------------------------------------
* gmid_point.sp: direct operating point against the gm/ID tables
* ----------------------------------------------------------------------------
* L = 1 um, W = 4 um, VDS = 0.2 V and VGS = 0.25 V, a grid point of every
* table. Sources at 0 V, a pfet sees negated voltages.

Vgn   gn   0    0.25
Vgp   gp   0    -0.25
Vdn   dn   0    0.2
Vdp   dp   0    -0.2
Xpd   dp   gp   0    gp   sky130_fd_pr__pfet_01v8_lvt W=4 L=1
Xpr   dp   gp   0    0    sky130_fd_pr__pfet_01v8_lvt W=4 L=1
Xnd   dn   gn   0    gn   sky130_fd_pr__nfet_01v8_lvt W=4 L=1
Xnr   dn   gn   0    0    sky130_fd_pr__nfet_01v8_lvt W=4 L=1

.control
set num_threads=1
op
let id_xpd = @m.xpd.msky130_fd_pr__pfet_01v8_lvt[id]
echo "id_xpd = $&id_xpd"
let gm_xpd = @m.xpd.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm_xpd = $&gm_xpd"
let gmbs_xpd = @m.xpd.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "gmbs_xpd = $&gmbs_xpd"
let gds_xpd = @m.xpd.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "gds_xpd = $&gds_xpd"
let id_xpr = @m.xpr.msky130_fd_pr__pfet_01v8_lvt[id]
echo "id_xpr = $&id_xpr"
let gm_xpr = @m.xpr.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm_xpr = $&gm_xpr"
let gmbs_xpr = @m.xpr.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "gmbs_xpr = $&gmbs_xpr"
let gds_xpr = @m.xpr.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "gds_xpr = $&gds_xpr"
let id_xnd = @m.xnd.msky130_fd_pr__nfet_01v8_lvt[id]
echo "id_xnd = $&id_xnd"
let gm_xnd = @m.xnd.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_xnd = $&gm_xnd"
let gmbs_xnd = @m.xnd.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmbs_xnd = $&gmbs_xnd"
let gds_xnd = @m.xnd.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds_xnd = $&gds_xnd"
let id_xnr = @m.xnr.msky130_fd_pr__nfet_01v8_lvt[id]
echo "id_xnr = $&id_xnr"
let gm_xnr = @m.xnr.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_xnr = $&gm_xnr"
let gmbs_xnr = @m.xnr.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmbs_xnr = $&gmbs_xnr"
let gds_xnr = @m.xnr.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds_xnr = $&gds_xnr"
.endc
.end
