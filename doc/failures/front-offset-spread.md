# Front offset spread beyond 8 mV

The row front_offset_spread missed. `signoff sim signoff/kunpipe.toml front_offset --corner tt --samples 30 -j 2` on the schematic gave 10.66 mV at 3 sigma (mean 0.15 mV, sigma 3.50 mV) against the limit of plus and minus 8 mV.

## Cause

The offset was split by device with copies of the bench under build/, with mismatch off and 1 mV in series with one gate at a time. The table gives the offset at the converter input for 1 mV at each gate, and the share of the variance that follows from the kit's matching constants.

| Device | Offset for 1 mV at its gate | Share of the variance |
|---|---|---|
| Input pair, pfet_01v8_lvt w=40 l=1 | 1.19 mV | 43% |
| Sinks, nfet_01v8 w=4 l=1 m=4 | 2.48 mV | 49% |
| PMOS load sources, pfet_01v8 w=8 l=2 m=2 | 0.87 mV | 8% |
| Sink cascodes, output cascodes, switches | under 0.16 mV | under 0.2% |

The sinks did most of the harm. They sat 0.13 V above ground under their cascodes, so they ran in weak inversion with a gm/Id of 16, and they carry twice the input current. Their gm was 2.2 times the input pair's. The input pair gives 1.19 mV for each millivolt because the closed loop multiplies the OTA's offset by the summing node's total capacitance over four feedback capacitors.

The switches of front_array do not matter here. 1 mV on the top-plate switch gates moved the offset by 2 uV. Written with m=, the old copies were as well matched in simulation as separate devices, because the kit scales each draw by the square root of mult.

## Fix

The sinks lost their cascodes and got the whole fold voltage, so they run at a gm/Id of 10 in four w=5 l=5 units a side. Three units hang on the replica's diode and one on the CMFB control node, which keeps that node light. The input pair is four w=40 l=1 devices a side, where the pair's input capacitance nears the summing node's own and the offset is least. The loads are three 2 uA units of w=6 l=3 a side, and the tail takes 20 uA of the 32 uA, so the loads' gm is under half the input pair's.

The large sink gates first held vbref back after a supply ramp, and the cm_startup row read 87 mV at slow. The replica now runs at 8 uA on two sink units, and the cascode bias is taken from vbnc2 alone, which keeps the OTA's supply current at 46.7 uA (47.1 uA before).

The same bench gave 5.42 mV at 3 sigma (mean 0.28 mV, sigma 1.72 mV). The offset split, repeated on a version with w=4 l=2 loads and w=4 l=4 sinks and scaled to the final sizes, predicts a sigma of about 2.0 mV, so the 30 seeds sit somewhat below the expected spread, as they did before the fix (3.50 against 4.45 mV).

With the OTA's own inverter in place of the kit's inv_1 the bench gave the same 5.42 mV. With the extracted fc_ota layout (a copy of signoff/kunpipe.toml under build/ with the layout key for fc_ota) it gave 6.57 mV at 3 sigma about the mean (mean 0.96 mV, sigma 1.87 mV). The larger mean appeared with the drawn wiring, whose two sides are not symmetric. It has not been traced further.
