ss temp=0.0
.temp 0.0
