# Wake-up sequencer

| event | edge |
| --- | --- |
| pd falls, fast rises | 3 |
| fast falls | H + 3 |
| ready rises | H + floor(H/2) + 4 |
