* deck_busy: a divider and a counting loop, for a measurable CPU time
Vin   in   0    1
R1    in   out  1k
R2    out  0    1k
.control
set num_threads=1
op
let count = 0
while count < 10000
  let count = count + 1
end
let half = v(out)
echo "half = $&half"
.endc
.end
