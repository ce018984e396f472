Model sweeps
------------

scripts/model_sweeps.tcl wrote this page from the model parameters that the model bench of a whole signoff run printed (its logs build/signoff/miyor/spec/model/CORNER/command.log), at commit 7a8b57a.
Each figure comes from the real-number model (model/miyor_lna.sv) in Icarus, without its noise.
IP1dB is taken 1 dB under the gain at -40 dBm, and IIP3 from the worse side
of a two-tone run at -30 dBm a tone. The IIP3 goal is a stretch goal at the typical corner only.

=============  =========  ===========  =======================  ==========  ============================
Corner         Gain (dB)  IP1dB (dBm)  IP1dB, at least -22 dBm  IIP3 (dBm)  IIP3, at least -10 dBm at tt
=============  =========  ===========  =======================  ==========  ============================
tt             15.56      -17.67       met                      -8.11       met
slow_hot       13.69      -17.36       met                      -7.80       not judged
slow_cold      14.66      -19.94       met                      -10.48      not judged
fast_cold      15.47      -16.63       met                      -7.05       not judged
slow_cold_bcs  13.89      -17.86       met                      -8.32       not judged
=============  =========  ===========  =======================  ==========  ============================
