* deck_include: a divider whose lower resistor comes from an include
Vin   in   0    1
R1    in   out  1k
R2    out  0    {rlow}
.include deck_part.sp
.control
set num_threads=1
op
let share = v(out)
echo "share = $&share"
.endc
.end
