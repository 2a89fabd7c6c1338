* deck_missing_include: includes a file that does not exist
Vin   in   0    1
R1    in   0    1k
.include no_such_part.sp
.control
op
.endc
.end
