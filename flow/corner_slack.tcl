# worst slack at each library corner
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
set unit "[sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {kind flag} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $flag]
    puts $stream "$corner $kind [format %.2f $slack] $unit"
  }
}
close $stream
