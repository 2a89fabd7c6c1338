* lib_nested: a library whose outer section calls an inner one
.lib outer
.param depth=1
.lib lib_nested.spice inner
.include deck_part.spice
.endl outer

.lib inner
.param inner_value=2
.endl inner
