# A late fire after a wake moves DOUT after SAE falls (open)

At the latest release phase at which read 1 still comes out right (ss, 1.62 V, -40 C, PD falling
6.43 ns into a 5 ns cycle), VDDV passes the run latch's set threshold just before SAE rises. The set
is cut short when SAE rises. At 1.62 V and -40 C both devices of the run latch's inverters are below
threshold at their midpoint, so `run` takes about 2 ns to finish rising, opens the SAE NAND while SAE
is high, and the column fires late in read 1. DOUT of that read then changes 0.2 to 0.5 ns after
SAE falls (DOUT6 in `doc/wake_waveform.png`, `make wake-waveform`, extracted core).

Cause: an asynchronous set of a slow latch, racing SAE, at the one corner where a static CMOS stage
has no gain at its midpoint.

Fix: none made. Reads that fire before the wake time carry no data, and the first correct read is
right and inside its window (wake row, 7.31 ns). A gate that froze `run` while SAE is high would
narrow the window but not close it, because a frozen level near the NAND's threshold still fires
late. The datasheet states the behaviour under Power-down and wake.
