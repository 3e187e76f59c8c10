Tune residual attempts
======================

The tune_residual row holds the worst residual of Rin C1, R3 C2 and R4 C2 after the tuner
has found its code, against the typical corner's products, to at most 3 % at every corner.
The tune bench takes the code from the tuner-only deck and the products from the loop's
own cells through the passives deck. In attempts 1 to 3 the products were those of stand-in
passives at the code (R3 res_high_po w=0.35 l=49.7, R4 w=1 l=17.9, C1 and C2 as the banks'
units), against targets at code 13.

Attempt 1
---------

Cells: rctune with the 17 of 27 divider of 5.73 um units and 77 fixed replica units
(commit 12518e4). The tuner found codes 13, 0 and 31 at tt, ss and ff. The residuals of
Rin C1 were 0.00, -1.78 and +1.40 %, of R3 C2 0.00, -4.79 and +4.75 %, and of R4 C2
0.00, -2.65 and +2.30 %, so the row missed at ss and ff.

Attempt 2
---------

Cells: rctune with the 14 of 22 divider of 1.41 um units, 76 fixed replica units, bank
switches of 0.25 um a unit and a 16 x 2 um comparator pair (commit 217d618). The tuner found codes 13, 0 and 30. The residuals of Rin C1
were 0.00, -1.78 and -0.09 %, of R3 C2 0.00, -4.79 and +3.21 %, and of R4 C2 0.00, -2.65
and +0.80 %. The row missed at ss and ff on R3 C2 alone. The narrow R3 rises 8.7 % at ss
and falls 8.0 % at ff, against +12.2 and -10.9 % for the 5.73 um unit, so with any code
R3 C2 and Rin C1 differ by 3.1 and 3.3 % at those corners. A second integrator whose R3 is made of the 5.73 um unit would
remove that term. Over 10 mismatch samples at tt the code was 13 in every sample and the
worst residual 1.54 %.

Attempt 3
---------

Cells: rctune as in attempt 2 with a 64 x 1 um comparator pair and 72 fixed replica units.
The tuner found codes 13, 1 and 30 at tt, ss and ff, the codes of the kit's products. The
residuals of Rin C1 were 0.00, +0.88 and -0.09 %, of R3 C2 0.00, -2.21 and +3.21 %, and
of R4 C2 0.00, -0.02 and +0.80 %, so the row met at tt and ss and missed at ff on R3 C2
alone. Over 10 mismatch samples at tt the code was 13 in every sample and the worst
residual 1.54 %. Three samples at ss kept code 1 (worst 2.57 %), and three at ff kept
code 30 (worst 3.80 %, R3 C2).

Attempt 4
---------

Cells: the banked integrators (dce42b5 to 1c28663), R3 of w=0.69 um and R4 of w=2 um, whose
corner spreads follow the 5.73 um unit within 1.5 %, and the products taken from the loop's
own cells at the code (``signoff sim`` of the tune bench in the main tree). The residuals
were 0.00, 0.89 and 1.38 % at tt, ss and ff, and over 10 mismatch samples 0.15 to 0.72 % at
tt. With mismatch at ss the code came out 0 or 1 (the ss products need code 0.6) and the
worst sample read 3.19 % in R3 C2. The row was met, but the banks failed the droop and
agreement rows on transistors (design failures, Bank switches on transistors), so the loop
keeps its fixed C1 and C2. The tune bench now measures the fixed loop's products, whose
residuals follow the corners, and the row stays pending until the banks are in the loop.

Attempt 5
---------

Cells: the banked integrators with one native nfet a bank bit (caf68d5) and the tuner with
its tap held during the comparison, the products taken from the loop's own cells at the
code (``signoff sim`` of the tune bench in a work tree). The residuals were 0.004, 0.89 and
1.38 % at tt, ss and ff, and over 10 mismatch samples 0.06 to 0.57 % at tt. At ss one
sample of 10 sat at code 0, the end of the range, and read 3.39 % (no row holds the ss
samples). The banks are in the loop, so the row is met at every corner.

