| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bbpd switching point between the deck's stand-in drivers, within the loop's 10 ps lock window (the loop's own figure comes from bench bbpd_offset) | at least -10, at most 10 | -8.7103 | ps | typical | -8.7103 | -8.7103 | met on the schematic |
| bbpd switching point after an early decision less that after a late one | at most 1 | 0.52002 | ps | typical | 0.52002 | 0.52002 | met on the schematic |
| bbpd toggles to the right full-swing decision at -20 and +20 ps | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| bbpd toggles to the right full-swing decision at -2 and +2 ps | at least 1 | 0 |  | typical | 0 | 0 | missed on the schematic |
| early settles 0.05 to 1.0 ns after the clk_ref edge, at 20 ps of input | at least 50, at most 1000 | 288.7 | ps | typical | 288.7 | 288.7 | met on the schematic |
| early settles 0.05 to 1.0 ns after the clk_ref edge, at 2 ps of input | at least 50, at most 1000 | 195.3 | ps | typical | 195.3 | 195.3 | met on the schematic |
| input range whose decision takes over 1 ns, under a tenth of the 0.3 ps rms noise budget | at most 30 | 0.00011529 | fs | typical | 0.00011529 | 0.00011529 | met on the schematic |
| at 125 MHz with 20 ps either way, early toggles every cycle and holds through precharge | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| bbpd supply power at 125 MHz | at most 200 | 11.569 | uW | typical | 11.569 | 11.569 | met on the schematic |
