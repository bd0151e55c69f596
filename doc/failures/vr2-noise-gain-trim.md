# Gain error after trim misses its yield at fast

The model bench's 1000 instances, trimmed from 20 mV and 3% injected with noise on every search reading, left the gain error within 2 LSB in 92.3% of them at fast (85 C) and 98.4% at slow at 85 C, against 99% (`model_trim_gain`). At tt the yield is 99.3% and at slow (-40 C) 99.8%. Without noise the same instances and searches leave at most 2.13 LSB at fast, so most of the miss is noise (model, from block runs on the working tree after commit 4844a6a with the clockgen delay, every block on its schematic except the extracted front MDAC cells, `signoff sim` of the model bench at slow, fast and slow at 85 C).

## Cause

The gain search compares single readings of x(T14/T2) - x(T8), so the noise of two conversions enters the span, and the span's error reaches full scale 2.5 times magnified (960 over 384). The input-referred noise at fast is 416 uV rms, of which VR2 gives 375 uV. Ref2's output noise under its DAC load is 500 uV rms (.noise estimate from 1 kHz to 10 GHz, 495 uV of it between 100 kHz and 100 MHz), and the front DAC takes three quarters of it to the input at Df = 3, which is where the gain search reads. The gain error's spread after trim is 1.01 LSB rms with noise and 0.50 LSB without.

## Fix

None tried yet. Two ways are open. The gain search can take its final code from a line through all of its readings, which averages the noise of six or seven conversions (search.py, the controller and the model alike). Ref2 can be made quieter, with more decoupling on VR2 or a lower-noise input stage, which must keep its phase margin and its settling to 0.15 mV. The row stays in `signoff/pending` with these figures.
