# Repeated time points in wrdata

The first read of a cycles run at tt (schematic) failed in the edge finder with "t: not increasing". ngspice writes one time twice at a breakpoint, here at a REF edge of the PWL source, and the edge finder rightly refuses a time axis that does not increase.

rasvel/spice.py now keeps the later sample where a time repeats when it reads wrdata, and a test holds it to that.
