# Every output leaves the block from the cell that synthesis gave it, the cell that smiora
# simulates, and HDR_OFF's gate stays with its driver
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" } {
    continue
  }
  foreach iterm [[$bterm getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      [$iterm getInst] setDoNotTouch 1
    }
  }
}
[$block findInst header_gate] setDoNotTouch 1
