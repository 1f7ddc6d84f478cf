# Before the clock tree (PRE_CTS_TCL): the ref_clk tree drives the stop buffer's input, so the
# stop buffer leaves dont_touch; the stop net and the 16 sampling flip-flops stay dont_touch.
set stop_buf [[ord::get_db_block] findInst core/stop_buf]
if {$stop_buf eq "NULL" || $stop_buf eq ""} {
    error "cts: no instance core/stop_buf"
}
$stop_buf setDoNotTouch 0
