Model sweeps
------------

scripts/model_sweeps.tcl wrote this page from the model parameters that the model bench of a whole signoff run printed (its logs build/signoff/miyor/spec/model/CORNER/command.log), at commit 7e3082e.
Each figure comes from the real-number model (model/miyor_lna.sv) in Icarus, without its noise.
IP1dB is taken 1 dB under the gain at -40 dBm, and IIP3 from the worse side
of a two-tone run at -30 dBm a tone. The IIP3 goal is a stretch goal at the typical corner only.

=============  =========  ===========  =======================  ==========  ============================
Corner         Gain (dB)  IP1dB (dBm)  IP1dB, at least -22 dBm  IIP3 (dBm)  IIP3, at least -10 dBm at tt
=============  =========  ===========  =======================  ==========  ============================
tt             15.55      -17.64       met                      -8.08       met
slow_hot       13.61      -17.38       met                      -7.81       not judged
slow_cold      14.71      -19.93       met                      -10.47      not judged
fast_cold      15.61      -16.60       met                      -7.02       not judged
slow_cold_bcs  14.01      -17.88       met                      -8.34       not judged
=============  =========  ===========  =======================  ==========  ============================
