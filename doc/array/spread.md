# Mismatch spread of the model, model at tt from the block runs (extracted rload), make array

Sized from 20 mismatch samples of the block runs at tt, drawn 400 times with seed 2026.

| term | standard deviation |
|---|---|
| unit capacitance at c_max | 26.52 aF |
| unit capacitance at c_min | 3.59 aF |
| lna gain, phase | 0.223 dB, 2.840 deg |
| sign gain, phase | 0.103 dB, 2.175 deg |
| split gain, phase | 0.133 dB, 0.963 deg |
| buffer gain, phase | 0.096 dB, 1.120 deg |

| RMS phase error at 60 GHz | least | median | greatest |
|---|---|---|---|
| model, 400 draws | 2.46 deg | 2.55 deg | 2.89 deg |
| transistors, 20 samples | 2.44 deg | 2.56 deg | 2.79 deg |
