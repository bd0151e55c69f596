# fc_ota stayed off after the supply ramp

The row cm_startup read 14.77 mV at tt with fc_ota drawn and extracted (`signoff sim signoff/kunpipe.toml startup --corner tt`), and 11.6 to 19.1 mV in the last CI run, against 0.55 to 0.90 mV on the schematic.

## Cause

Neither OTA had started when the first amplify phase began, on the schematic or on the layout. At 3 us the front OTA drew under 1 nA from its supply (38.7 uA at the operating point), vbpc sat at 1.77 V on the schematic and 1.46 V extracted (0.24 V at the operating point), and the residues at the end of amplify were 0.034 V and -0.058 V instead of -0.8 V and +0.8 V. The bench only measures common mode, so the schematic passed on the charge that reset left behind.

The redesign that dropped the vbnc1 branch closed a loop with a zero-current state. XMNB3 pulls vbpc down only when vbnc2 is up, and vbnc2 came from XMPB2 through the cascode XMPB2C, whose gate is vbpc. With vbpc near the supply, every PMOS cascode is off, the bias sink pulls IBIAS to ground, and nothing is left to raise vbnc2.

On the schematic the dead OTA held the reset common mode to within 1 mV. In the layout, the AMP and ampb edges couple into vbpc, vbnc2 and vbref (8 to 16 fF each), which nothing restores in that state, and the outputs moved by 14 mV.

Once the OTA ran, a second cause of the extracted error was exposed. The ctrl spine ran beside the OUTN spine only, so OUTN coupled 14.11 fF to ctrl and OUTP 9.59 fF. A 4.5 fF difference on 208 fF of sense capacitance turns a 0.8 V residue into about 8 mV of common mode, with opposite signs in the two stages (front -4.5 mV, RSD +10.9 mV at tt).

At slow, where the bias sink must pull IBIAS off about 3 pF of PMOS gates, the front OTA only started at 1.7 us and the RSD OTA at 2.25 us. The current surge at each start pushed VCMREF up by about 250 mV, and the reference divider had not brought it back by the end of reset (36.6 mV).

## Fix

- XMPB2 feeds vbnc2 without a cascode (XMPB2C is gone), so vbnc2 rises whenever IBIAS is low.
- XMSTART (nfet_01v8 w=0.42 l=4) pulls IBIAS down while vbpc is high and turns off once vbpc falls. At the fast corner's operating point it takes 16 nA of the RSD OTA's 2 uA and 0.8 nA of the front OTA's 4 uA.
- The spines run in the order OUTP, ctrl, OUTN, so ctrl has an output spine on each side. The extracted coupling to ctrl is now 13.71 fF (OUTP) and 13.92 fF (OUTN).

Both OTAs now start before the end of the 1 us ramp at every corner. The figures below are from `signoff sim signoff/kunpipe.toml startup --corner CORNER` with fc_ota extracted.

| Corner | cm_error_mv before | cm_error_mv after | Residues after (V) |
|---|---|---|---|
| tt | 14.77 | 1.49 | -0.799, +0.799 |
| fast | 19.1 (CI) | 2.99 | -0.794, +0.799 |
| slow | under 19.1 (CI) | 6.33 | -0.799, +0.799 |

On the schematic (a copy of signoff/kunpipe.toml under build/ without the fc_ota layout key) the same bench gives 1.17 mV at tt, with the same residues.

With fc_ota extracted at tt, front_ota_ac gives 74.75 dB of gain, 86.6 degrees of phase margin and 85.0 degrees of common-mode phase margin, rsd_ota_ac gives 84.6 and 84.4 degrees, and front_settle gives an error of 0.138 mV. `signoff run signoff/fc_ota.toml` ends SIGNOFF PASS, with fc_ota_dc_gain between 73.73 dB (fast) and 76.24 dB.

The extracted layout still couples OUTP to ampb (14.5 fF against 0.8 fF for OUTN) and OUTN to VCMREF (15.7 fF against 2.0 fF for OUTP). Both disturb only the differential path at the edges of amplify, which the loop settles, and they were left as they are.
