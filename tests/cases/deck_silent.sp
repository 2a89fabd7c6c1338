* deck_silent: a divider that runs clean and prints no figure
Vin   in   0    1
R1    in   out  1k
R2    out  0    1k
.control
set num_threads=1
op
.endc
.end
