* vo2_admittance: CCII with Y and Z on one driven node, X into R1 and C1
* ----------------------------------------------------------------------------
* vo2_admittance.sp: admittance of VO2 beside that of the X branch
* ----------------------------------------------------------------------------
* An ideal CCII+ draws from the node exactly the current that R1 and C1
* take from X (Vxm measures it), so the node's admittance is -Y1. What is left over is the
* conductance and capacitance that the CCII adds at VO2 in the biquad.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test, the biquad's R1 and C1 on X
Vn    n    ref  0    ac 1
Xdut  vdd  0    x    n    n    vag  ccii
Vxm   x    xr   0
R1    xr   o1   {r1}
C1    o1   ref  {c1}

.control
set num_threads=1
op
ac lin 1 10k 10k
let y1 = i(vxm)
let rest = -i(vn) + y1
let g_ns = 1e9*real(rest)
let c_pf = 1e12*imag(rest)/(2*pi*10000)
let gy1_ns = 1e9*real(y1)
echo "rest_ns = $&g_ns"
echo "rest_pf = $&c_pf"
echo "branch_ns = $&gy1_ns"
.endc
.end
