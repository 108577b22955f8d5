* slicer: strongarm latch and the sr latch that holds its decision

.subckt slicer inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

xlatch inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss strongarm

* outn falls when inp is above inn, and sets q
xhold outn outp q qb vdd vss srlatch

.ends slicer
