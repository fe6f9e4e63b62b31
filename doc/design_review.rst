humwell design review, second round
===================================

Cases found by reading the plan and the specification (nothing simulated when they were
raised). Each case that held for the plan is entered here, with what the project does about it.
The first round's findings and their tests are in the design review table (docs, "humwell design
review table").

1. Request capture and back-pressure
------------------------------------

The plan said that a start waits while a write runs and that a write request waits for a
conversion's end, but not when x, quiet, addr and din are taken, nor how the user learns that a
request is waiting. Two natural readings of one pulse of start give counts 8 and 16 for the same
stimulus, and a second write request during a conversion could be lost or land at the wrong
address. A bench that holds its inputs and spaces its requests would pass every row.

What the project does: hw_sar has a ``ready`` output, high only when a request will be accepted
at the next rising clock edge. Requests follow a valid/ready rule: a request is accepted at a
rising edge where it is high and ``ready`` is high; ``x`` and ``quiet`` are captured with an
accepted ``start``, ``addr`` and ``din`` with an accepted ``we``. When both are high at an
accepted edge the write wins and the start stays pending at the user. The Icarus bench of the RTL
changes ``x`` right after an accepted start and requests two writes back to back during a
conversion, and checks both.

2. Three sigma of an absolute error
-----------------------------------

The locked row threshold_error holds mean plus three sigma of each sample's worst absolute
threshold error to 6 mV. A signed error of zero mean and 2.2 mV sigma misses the requirement
(6.6 mV at three sigma), yet its magnitude has mean 1.76 mV and sigma 1.33 mV and the row prints
5.7 mV. A signed figure alone would not do either, since the row has only an upper bound.

What the project does: the locked row stays as it is. thresh also prints each threshold's signed
error (thresh.e1_mv to thresh.e16_mv), and the project's configuration adds one row for each
threshold that holds both mean + 3 sigma and mean - 3 sigma of the signed error within +-6 mV
(rows thresh_signed_1 to thresh_signed_16). In the CI script's run on commit 873f86e, 14 of them
were met and thresholds 5 and 9 were missed (+6.3 and +7.1 mV), widened by the threshold search's
own uncertainty in a few samples; both stand in the pending list with that reason.
