* deck_part: lower resistor of deck_include.sp, an even split
.param rlow=1k
