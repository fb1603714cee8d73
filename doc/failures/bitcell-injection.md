# The energy bench's cell charged the bitlines at every word-line edge

The bitline cell of the energy and macro benches was a 0.42/5 um access nfet over a minimum data
nfet. Its long channel holds about 17 fC at a full gate, half of which lands on the bitline when the
word line falls, and the reverse when it rises. With SAE held low and the word line pulsing, the
precharge drew 58 fJ a read at tt for the four developing pairs, where the develop split alone
(about 70 mV on one bitline of each pair) accounts for about 30 fJ (scratch split of the energy
bench by supply, schematic).

Fix: the cell's access nfet is a minimum device and the data nfet's gate sits at a level that gives
the split that the bench wants at SAE, so the cell current is set by its pull-down as in an SRAM
cell. The same test then drew 29 fJ less.
