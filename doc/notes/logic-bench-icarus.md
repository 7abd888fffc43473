# Icarus limits met in the logic bench

Icarus 13 with -g2012 refused or misran three constructs that the testbench and the plant first used, and we rewrote each.

- A case statement on a string (the case's action) printed a vvp error about a string signal once the branch had run. The actions are now chosen with an if chain of string comparisons.
- A conditional operator with a string on one side and a literal on the other did not elaborate ("Data types string and bool of ternary do not match"). A small function returns one of two strings instead.
- "inside" is not supported, and returning an enum constant from a conditional operator needs a cast. The TDC's mode decode is written as plain comparisons.

Passing an element of an unpacked array as a task's output argument also read back wrong (the register dump showed the STATUS word in every slot). The dump now reads into a scalar and copies it.
