# Switched skew capacitor lost most of its skew

The lead mode needs the built-in skew switched off. The first try tied the source and drain of the CKV-side skew capacitor to a 2-fin inverter instead of vss. At every CKV edge the channel charge kicked that node, and the skew at 0 ps fell from 23 to 9 ps (tt).

Both skew capacitors now hang on 8-fin pull-downs of equal size. The CKV side's is always on, and the REF side's is on only in lead mode, so that mode loads both inputs the same. With 56 fins the skew is 15 ps at tt, and lead mode starts the rings within 0.3 to 0.6 ps of each other at the three corners. What remains comes from the mutex, whose state differs between lead mode and a normal conversion. It shows as a lead reading up to 0.2 LSB off, which in turn offsets the negative half of the transfer.
