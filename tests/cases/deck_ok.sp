* deck_ok: a divider that prints one figure
Vin   in   0    1
R1    in   out  1k
R2    out  0    1k
.control
set num_threads=1
op
let half = v(out)
echo "half = $&half"
.endc
.end
