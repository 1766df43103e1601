# Kept cells and the CLK net

# The resizer and the port buffering must leave the clock gate alone on CLK, and the drivers as the RTL gives them.
set block [ord::get_db_block]
set kept 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { $name eq "clock_gate" || $name eq "pre_gate" || [string match {g_driver*driver} $name] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
if { $kept != 14 } {
  error "expected 14 kept cells (clock gate, PRE gate, 12 drivers), found $kept"
}
[[$block findBTerm clk] getNet] setDoNotTouch 1
