| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| injection DAC INL after end-point fit, transistors | at most 0.5 | 0.00097551 | LSB | fs_low_supply | 0.00097551 | 0.00097551 | met on the schematic |
| channel power from VDD averaged over the test frames, transistors | at most 90 | 97.2 | uW | fs_high_supply | 97.2 | 97.2 | missed on the schematic |
