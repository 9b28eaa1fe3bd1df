| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sine at 200 mV rms, 200 kHz and 2 MHz | at least -3, at most 3 | -3.5 | % | fast_hot arms=0.2 fin=2000000.0 | -3.5 | -0.05 | missed on the schematic |
| the same, every sample of a mismatch run | at least -3, at most 3 |  | % |  |  |  | not measured |
| sine from 25 to 500 mV rms at 500 kHz | at least -2, at most 2 | -4.25 | % | tt arms=0.025 fin=500000.0 | -4.25 | -0.5 | missed on the schematic |
| sine at 200 mV rms and 500 kHz, every corner | at least -3, at most 3 | -0.5 | % | tt arms=0.2 fin=500000.0 | -0.5 | -0.45 | met on the schematic |
| crest factor 3 against a sine | at least -1.5, at most 1.5 | -4.25 | % | fast_hot shape=3 | -4.25 | -2.75 | missed on the schematic |
| power-down to ready | at most 60 | 46.76 | us | fast_hot | 46.75 | 46.76 | met on the schematic |
| model against the transistors | at least -1, at most 1 | 0.31 | % | tt | 0.31 | 0.31 | met on the schematic |
| failed checks of the sequencer bench | at most 0 |  |  |  |  |  | not measured |
