Model sweeps
------------

scripts/model_sweeps.tcl wrote this page from the model parameters that the model bench of a whole signoff run printed (its logs build/signoff/miyor_macro/spec/model/CORNER/command.log), at commit 25ae190.
Each figure comes from the real-number model (model/miyor_lna.sv) in Icarus, without its noise.
IP1dB is taken 1 dB under the gain at -40 dBm, and IIP3 from the worse side
of a two-tone run at -30 dBm a tone. The IIP3 goal is a stretch goal at the typical corner only.

=============  =========  ===========  =======================  ==========  ============================
Corner         Gain (dB)  IP1dB (dBm)  IP1dB, at least -22 dBm  IIP3 (dBm)  IIP3, at least -10 dBm at tt
=============  =========  ===========  =======================  ==========  ============================
tt             15.35      -17.63       met                      -8.07       met
slow_hot       13.69      -17.35       met                      -7.79       not judged
slow_cold      14.64      -20.26       met                      -10.80      not judged
fast_cold      15.21      -14.71       met                      -5.10       not judged
slow_cold_bcs  13.72      -17.34       met                      -7.78       not judged
=============  =========  ===========  =======================  ==========  ============================
