* recursive.spice    a cell that instantiates itself through another
.subckt first a
xsecond a second
.ends first
.subckt second a
xfirst a first
.ends second
