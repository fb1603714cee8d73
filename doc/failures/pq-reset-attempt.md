# Leaving TP and TQ without reset lost the trim

To save energy we tried a latch whose TP and TQ were not reset, so that they recharged only to
VDDV less a threshold through the cross-coupled nfets. The read energy fell by 13 % and the
delay improved, but the trim step at ss, 1.62 V, -40 C fell to 0.55 mV per code (2.0 mV at tt),
because TP then starts near the threshold of the unit capacitors and they are barely inverted
during the integration (scratch latch deck, schematic).

The reset pfets on TP and TQ were kept.
