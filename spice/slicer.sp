* slicer: strongarm latch and the sr latch that holds its decision

.subckt slicer inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* inputs and outputs both cross at the latch, so the data keeps its sense and a higher trim
* code raises the threshold, which is the direction the offset search assumes
xlatch inn inp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 outn outp vdd vss strongarm

* outn falls when inp is above inn, and sets q
xhold outn outp q qb vdd vss srlatch

.ends slicer
