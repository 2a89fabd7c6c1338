* deck_part_other: lower resistor of deck_include.sp, three quarters
.param rlow=3k
