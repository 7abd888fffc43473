# Wrap flag set by the reset pulse itself

The wrap flag's stack needed the delayed leading start high and the lagging start low. After each reset pulse both starts fall, but the delayed copy falls about 300 ps later, after the pulse has ended. In the held run at 0 ps (tt) that left a 20 ps window in every cycle in which the flag could discharge, and at power-up, with REF high from time 0, it did: the first conversion read saturated. A saturated code makes the logic realign again, so this could hold the loop in realignment.

The stack now also needs the undelayed leading start, which falls inside the reset pulse.
