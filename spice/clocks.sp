* clocks: the lane's four clock buffers, last stage sized for each load

.subckt clocks ck8a ck8b ck4 ck2 en c0 c180 k4 k4b k2 k2b vdd vss
xclk0 ck8a en c0 c0b vdd vss clkbuf size=8
xclk180 ck8b en c180 c180b vdd vss clkbuf size=8
xclk4 ck4 en k4 k4b vdd vss clkbuf size=6
xclk2 ck2 en k2 k2b vdd vss clkbuf size=12
.ends clocks
