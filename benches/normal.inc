* megmira in normal mode: lanes loaded, reference on the board, test path idle
* the bench supplies vsup, the drive sources and the threshold sources

.include tester.inc

* lanes
xls0 isnk0 vdd lane_snk
xls1 isnk1 vdd lane_snk
xls2 isnk2 vdd lane_snk
xls3 isnk3 vdd lane_snk
xlr0 isrc0 0 lane_src
xlr1 isrc1 0 lane_src
xlr2 isrc2 0 lane_src
xlr3 isrc3 0 lane_src
