* lib_garbled: a section with a continuation line
.lib tt
.param corner_factor=1
+ process_mc_factor=1
.endl tt
