# Half unit left a systematic offset

The half unit that rounds the calibration hangs on TP only. When off it still adds its overlap
and junction capacitance to TP, which gave a trip point of +1.3 mV at code 0 on a nominal column
(tt, 25 C, schematic, scratch search deck).

Fix: an always-off element of the same size (xhalf_dummy, source and drain tied to VDD_AO) on
TQ. Code 0 then read -0.08 mV.
