Wait buffers in the 63-unit path
================================

Every stage passes its two edges through a pair of wait buffers before the steer, and the
63-unit path (path63) reads the difference of the D and P tracks. The D edge crosses the
A wait of each stage and the P edge the B wait, so the mismatch of the seven wait pairs
adds to the path's spread next to the units and the shared current.

The first path63 run on the precharged unit and the new reference read 0.0052 σ/mean over
30 samples at tt (schematic, ``signoff sim signoff/tdc.toml path63 --corner tt
--samples 30``), against 0.0040 for the row, where the units and the shared current
predicted about 0.0028. A mismatch run of two waits driven by one edge (30 samples, tt,
a scratch deck with the steer's and the MUTEX's input loads) put the pair's difference at
σ = 10.3 ps on a 650 ps wait, so the seven pairs alone gave √7 × 10.3 ≈ 27 ps of the
path's 33 ps.

The fix widens every device of the ten-inverter chain four times at the same channel
length. The same pair then differs by σ = 3.1 ps on a 611 ps wait, so the seven pairs
add about 8 ps to the path. The MT side branch keeps its size, since it drives only the
MUTEX, and the grant margin is unchanged within 0.1 (``make timing``). The wider chain
draws about 60 µA more at 20 MS/s, which the supply budget holds.
