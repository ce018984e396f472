Model sweeps
------------

scripts/model_sweeps.tcl wrote this page from the model parameters that the model bench of a whole signoff run printed (its logs build/signoff/miyor/spec/model/CORNER/command.log), at commit 771c939.
Each figure comes from the real-number model (model/miyor_lna.sv) in Icarus, without its noise.
IP1dB is taken 1 dB under the gain at -40 dBm, and IIP3 from the worse side
of a two-tone run at -30 dBm a tone. The IIP3 goal is a stretch goal at the typical corner only.

=============  =========  ===========  =======================  ==========  ============================
Corner         Gain (dB)  IP1dB (dBm)  IP1dB, at least -22 dBm  IIP3 (dBm)  IIP3, at least -10 dBm at tt
=============  =========  ===========  =======================  ==========  ============================
tt             16.02      -18.04       met                      -8.52       met
slow_hot       14.21      -17.51       met                      -7.94       not judged
slow_cold      15.13      -20.30       met                      -10.83      not judged
fast_cold      15.92      -17.53       met                      -7.97       not judged
slow_cold_bcs  14.33      -18.24       met                      -8.71       not judged
=============  =========  ===========  =======================  ==========  ============================
