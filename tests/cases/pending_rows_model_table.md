| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| limit-cycle deterministic jitter, peak to peak, at the 2 GHz output in the tracking gear, from noiseless model runs; the worst over at least 20 positions of 4.0 GHz between two fine codes | at most 3 | 1.89 | ps | typical | 1.89 | 1.89 | met on the schematic |
| random jitter integrated from 10 kHz to 62.5 MHz at the 2 GHz output; an estimate from .noise, the impulse sensitivity function and device noise | at most 1.5 |  |  |  |  |  | not measured |
| stretch: random jitter at or below 1.2 ps rms (estimate) | at most 1.2 |  |  |  |  |  | not measured (stretch) |
| reset release to lock detect in the tracking gear, cold start through start-up, band search and both gears; the worst over at least 16 reference phases at release | at most 100 | 36.6 | us | typical | 36.6 | 36.6 | met on the schematic |
| linearised loop bandwidth in the acquisition gear: unity-gain frequency of the open loop with its latency, the detector linearised as sqrt(2/pi)/sigma | at most 12.5 | 10.75 | MHz | typical | 10.75 | 10.75 | met on the schematic |
| linearised loop bandwidth in the tracking gear, defined as for the acquisition gear | at most 12.5 | 10.14 | MHz | typical | 10.14 | 10.14 | met on the schematic |
