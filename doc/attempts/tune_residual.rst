Tune residual attempts
======================

The tune_residual row holds the worst residual of Rin C1, R3 C2 and R4 C2 at the code
that the tuner finds, against the typical corner's products at code 13, to at most 3 % at
every corner. The tune bench takes the code from the tuner-only deck and the products from
the kit's resistors and capacitors at that code. R3 is res_high_po w=0.35 l=49.7 and R4
w=1 l=17.9, the stand-ins for the second integrator until its banks are built.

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
