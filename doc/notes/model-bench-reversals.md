# Step-backs in the model bench

The first full model run ended with 563 "time reversal ... in Icarus Shim VPI" lines in its log, up to 37 ps each, and our log check fails any run that has one longer than the run allows. All of them came from about 6 us on, when the loop filter starts to write a new fine word every cycle.

Every reversal was at a falling edge of REF as the logic sees it, 1 to 2 ps after the logic's clock edge, where its words change. ngspice had rejected the step that carried the new word after Icarus had already moved past it. The TDC converts about 2 ns away from that edge, so a shift of a few tens of ps in a word's timing moves no figure.

The model bench now accepts step-backs of up to its 50 ps step limit, and only within 10 ps of one of the logic's clock edges, which it reads from the logic's own cycle record. A step-back anywhere else could move a CKV edge inside the TDC model, and it fails the run.
