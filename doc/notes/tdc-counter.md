# TDC period counter

## Dynamic toggles

The first counter was a ripple of six TSPC toggles clocked by ring node 0. In the 0 ps held run at tt the first bit toggled every 170 ps while the ring stood still with node 0 high, and the count jumped by 9 and 12 between conversions. With the clock held, the dynamic nodes of a TSPC stage leak within a few hundred picoseconds in this kit, and the feedback turns that into a toggle. A hold between conversions lasts up to 3 ns.

We now use static master-slave toggles with weak long-channel keepers. The buffered bit is the data input, since a weakly held node as data let the opening master flip the slave. Three bits cover the longest conversion (under 60 steps at every corner against 120 in eight periods), so count3 to count5 are tied low and the decode takes the count modulo 8.

## Count and phase disagreeing

With the static counter the 0 ps run at tt gave one pair of codes 112 and 20 instead of 6 and 6. The ring had stopped with node 0 between the threshold of the counter's clock buffer and that of the phase read, so the count lagged the phase by one period for one sample. The counter clock now goes through a Schmitt trigger, and its clean output is also the ph0 that the logic reads. Count and phase then switch together.

A Schmitt trigger still let a node that kept creeping through the hold clock the counter late, and it has since given way to a hold and latch of the counter's clock (doc/notes/tdc-lap-miscount.md).
