* deck_broken: prints a vector that does not exist
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
print v(nowhere)
.endc
.end
