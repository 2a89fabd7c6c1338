# ----------------------------------------------------------------------------
# bias_tile.tcl: bias reference and VAG buffer in one cell
# ----------------------------------------------------------------------------
# Holds the cell alone. The units are those of design/default.tcl, which is
# read first (tile.test joins the two files).

dict set design cell bias ports {VDD VSS VAG}

# Reference
dict set design cell bias device REP   {unit dtmos     fingers 12  d VAGR  g VAGR  s VDD}
dict set design cell bias device MA    {unit dtmos     fingers 36  d P2    g VAGR  s NR}
dict set design cell bias device MB    {unit dtmos_l1  fingers 48  d IBN   g VAGR  s P2}
dict set design cell bias device MD    {unit nfet_dt   fingers 2   d IBN   g IBN   s VSS}
dict set design cell bias device MS    {unit nfet_dt   fingers 4   d Y     g IBN   s VSS}
dict set design cell bias device MR    {unit nfet      fingers 10  d Y     g IBN   s VSS}
dict set design cell bias device MC    {unit nfet_dt   fingers 48  d VAGR  g IBN   s Y}
dict set design cell bias device MU    {unit nfet_dt   fingers 1   d VAGR  g SX    s VSS}
dict set design cell bias device MK    {unit nfet_dt   fingers 1   d SX    g IBN   s VSS}
dict set design cell bias device MI    {unit nfet_dt   fingers 3   d IB    g IBN   s VSS}
dict set design cell bias passive R    {unit res  units 28  a VDD  b NR}
dict set design cell bias passive CU   {unit mim  units 1   a SX   b VDD}

# Buffer
dict set design cell bias device MBIAS {unit dtmos     fingers 2   d IB    g IB    s VDD}
dict set design cell bias device MTAIL {unit dtmos     fingers 10  d S     g IB    s VDD}
dict set design cell bias device MIA   {unit dtmos_s   fingers 6   d DA    g VAGR  s S}
dict set design cell bias device MIB   {unit dtmos_s   fingers 6   d DB    g VAG   s S}
dict set design cell bias device MLA   {unit nfet_dt   fingers 8   d DA    g DA    s VSS}
dict set design cell bias device MLB   {unit nfet_dt   fingers 8   d DB    g DB    s VSS}
dict set design cell bias device MCA   {unit nfet_dt   fingers 8   d PA    g DA    s VSS}
dict set design cell bias device MCB   {unit nfet_dt   fingers 8   d N     g DB    s VSS}
dict set design cell bias device MPD   {unit dtmos_l1  fingers 3   d PA    g PA    s VDD}
dict set design cell bias device MPN   {unit dtmos_l1  fingers 3   d N     g PA    s VDD}
dict set design cell bias device MOUT  {unit dtmos_l1  fingers 36  d VAG   g N     s VDD}
dict set design cell bias device MSINK {unit nfet      fingers 48  d VAG   g DA    s VSS}
dict set design cell bias passive RZ   {unit res  units 16  a N    b CM}
dict set design cell bias passive CC   {unit mim  units 1   a CM   b VAG}
dict set design cell bias passive CVAG {unit mim  units 10  a VAG  b VSS}
