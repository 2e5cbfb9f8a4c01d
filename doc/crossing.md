# OTA at the crossing corners

The OTA is placed on chips whose supply is not always held at 1.8 V, and a wafer can land at the skewed process corners, where one device type is fast and the other slow. This note runs the extracted OTA with its six benches at corners outside the specification's seven: the skewed corners sf and fs (in the kit's naming, sf is fast NMOS with slow PMOS) at -40 and 125 C, tt at 27 and 125 C and ss at 125 C on a 1.62 V supply, and ff at -40 C on 1.98 V. It is a study and gates nothing. signoff/crossing.toml holds the corners, the ota cell with its benches and the rows, and `make crossing` runs it outside CI.

The study's own row, tail_saturated, asks that both tail devices stay saturated with the pair fully steered (VSD - VDSAT of at least 0 mV). The rows of the seven corners (tail_headroom, dc_gain, ota_cm_error, cmfb_pm, phi1_pm, input_noise and fom2) are repeated as stretch rows with their own limits, so the table prints them without gating the study. supply_current is left out, because the specification holds it at tt only.

## Corners

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.8 | -40 | typical |
| sf_hot | sf | 1.8 | 125 | typical |
| fs_cold | fs | 1.8 | -40 | typical |
| fs_hot | fs | 1.8 | 125 | typical |
| tt_low | tt | 1.62 | 27 | typical |
| tt_hot_low | tt | 1.62 | 125 | typical |
| ss_hot_low | ss | 1.62 | 125 | high |
| ff_cold_high | ff | 1.98 | -40 | low |

The review run that asked for this study named tt at 1.62 V among its corners and read the tail at -88.5 mV there. The OTA before the design pass kept 90.1 mV on its tail cascode at tt, 27 C and 1.8 V, and the cascode takes the whole 180 mV drop of the supply, so it would read about -90 mV at 27 C and 1.62 V, close to the review's figure; that corner was not run on it. At 125 C and 1.62 V it read -32.6 mV (table below). Both temperatures are therefore in the configuration.

## Tail headroom before and after

Before the OTA design pass (the OTA description, Design pass), the schematic of the OTA read the least tail margin below, from `signoff sim signoff/crossing.toml ota_dc --schematic` on 2026-12-25 with the configuration's first seven corners (tt_low was added later). The review run read -12.4 mV at sf -40 C, -88.5 mV at tt 1.62 V and -37.8 mV at ss 125 C 1.62 V. After the pass, the extracted figures come from the run named under Figures.

| corner | before, schematic (mV) | after, extracted (mV) |
|---|---|---|
| sf_cold | -12.9 | 56.2 |
| sf_hot | 81.7 | 94.9 |
| fs_cold | 66.8 | 75.7 |
| fs_hot | 104.5 | 113.0 |
| tt_low | not run | 8.0 |
| tt_hot_low | -32.6 | 74.5 |
| ss_hot_low | -38.7 | 75.7 |
| ff_cold_high | 66.4 | 74.1 |

Both tail devices stay saturated at every corner of the study. At tt_low the cascode keeps only 8.0 mV, because vbpt follows VDD and the cascode takes the whole 180 mV that the supply lacks, while the tail device keeps its margin of the 1.8 V corners. The stretch row tail_headroom (50 mV) is missed at tt_low only. Outside this study's list, at -40 C and 1.62 V, the cascode leaves saturation: `signoff sim signoff/mdac.toml ota_dc --corner ss_cold --at vdd=1.62` read -31.3 mV for the cascode (46.9 mV for the tail device) on the extracted netlist, and tt_cold at 1.62 V read -18.5 mV (55.9 mV), on the same day. A chip that runs the stage cold on a 1.62 V supply needs a tail bias that follows the tail node instead of VDD.

## Figures

The figures are from `make crossing` (`signoff run signoff/crossing.toml`) on 2026-12-25 on the sources of commit fb3a8f6, the OTA of the design pass, on its netlist extracted with wiring capacitance: SIGNOFF PASS, 4 min 19 s wall with 8 jobs and 27.8 min of processor time, while other runs shared the machine. They are read from the run logs under build/signoff/crossing/spec.

| figure | sf_cold | sf_hot | fs_cold | fs_hot | tt_low | tt_hot_low | ss_hot_low | ff_cold_high | limit |
|---|---|---|---|---|---|---|---|---|---|
| supply current (uA) | 391.7 | 392.2 | 391.6 | 392.3 | 390.9 | 391.4 | 391.1 | 392.8 | 400 at tt, tt_cold, tt_hot (supply_current) |
| gain at 1 Hz (dB) | 69.4 | 68.6 | 69.8 | 68.9 | 69.2 | 68.3 | 68.9 | 69.1 | 55 (dc_gain) |
| unity-gain frequency (MHz) | 89.8 | 62.4 | 92.3 | 62.7 | 77.0 | 62.0 | 56.2 | 100.0 |  |
| phase margin, amplify-phase load (deg) | 77.5 | 78.6 | 78.2 | 78.2 | 79.6 | 78.9 | 80.3 | 75.1 |  |
| CMRR at 1 kHz (dB) | 119.0 | 121.0 | 124.7 | 124.1 | 114.1 | 118.2 | 118.7 | 124.4 | 60, stretch |
| PSRR at 1 kHz (dB) | 118.1 | 123.4 | 120.9 | 123.4 | 111.8 | 117.2 | 121.0 | 121.9 | 60, stretch |
| fom1 (MHz pF/mA) | 232 | 161 | 238 | 162 | 199 | 160 | 145 | 258 | 447.11, stretch |
| input noise at 1 MHz (nV/rtHz) | 19.1 | 26.1 | 19.2 | 26.1 | 22.1 | 26.1 | 26.3 | 19.0 | 10, stretch |
| falling slew, 20 to 80 % (V/us) | 61.1 | 52.7 | 61.4 | 53.2 | 55.1 | 49.8 | 45.5 | 68.7 |  |
| fom2 (V/us pF/mA) | 158 | 136 | 159 | 137 | 139 | 123 | 114 | 177 | 164.44, stretch |
| CM loop margin, phi2 (deg) | 68.9 | 73.7 | 66.6 | 73.0 | 68.1 | 73.1 | 74.2 | 68.4 | 60 (cmfb_pm) |
| CM loop margin, phi1 (deg) | 71.7 | 76.6 | 69.5 | 73.8 | 73.5 | 75.7 | 75.3 | 71.9 | 60 (cmfb_pm) |
| CM crossover, phi2 (MHz) | 11.4 | 7.7 | 11.3 | 7.8 | 9.4 | 7.6 | 7.0 | 12.3 |  |
| CM crossover, phi1 (MHz) | 7.4 | 5.0 | 7.6 | 5.2 | 6.1 | 4.9 | 4.8 | 7.8 |  |
| divider fraction, phi2 bank | 0.244 | 0.241 | 0.243 | 0.240 | 0.241 | 0.239 | 0.244 | 0.238 |  |
| mirror pole (MHz) | 52.9 | 39.0 | 52.0 | 38.2 | 45.5 | 39.0 | 36.8 | 54.4 |  |
| mirror pole over the CM crossover | 4.66 | 5.07 | 4.60 | 4.90 | 4.84 | 5.09 | 5.24 | 4.43 | 3 (S2) |
| control slope at +/-0.4 V, of zero signal | 0.70 | 0.84 | 0.71 | 0.84 | 0.78 | 0.84 | 0.84 | 0.71 | 0.5 (R2) |
| phi1 loop margin (deg) | 64.8 | 65.3 | 65.0 | 65.4 | 64.8 | 65.2 | 66.1 | 63.6 | 60 (phi1_pm) |
| phi1 loop crossover (MHz) | 42.0 | 26.9 | 40.0 | 26.3 | 33.5 | 26.6 | 25.4 | 42.0 |  |
| summing node off its final level after the kick (mV) | 0.2 | 1.9 | 0.6 | 1.3 | 0.3 | 1.5 | 2.1 | 0.5 |  |
| input common mode, clocked (V) | 0.244 | 0.299 | 0.185 | 0.254 | 0.245 | 0.280 | 0.263 | 0.224 |  |
| output common mode at the end of phi2, off 0.9 V (mV) | +3.8 | -10.7 | -5.0 | -5.0 | +0.1 | -2.8 | -4.6 | -6.6 |  |
| output common mode at the end of phi1, off 0.9 V (mV) | +52.5 | +2.1 | +33.6 | +1.7 | +29.4 | +6.8 | +0.0 | +35.3 |  |
| output CM error, worse phase (mV) | 52.5 | 10.7 | 33.6 | 5.0 | 29.4 | 6.8 | 4.6 | 35.3 | 80 (ota_cm_error) |
| tail margin, steered (mV) | 56.2 | 94.9 | 75.7 | 113.0 | 8.0 | 74.5 | 75.7 | 74.1 | 50 (tail_headroom, R5) |
| tail cascode margin, steered (mV) | 80.5 | 191.2 | 220.5 | 319.0 | 8.0 | 74.5 | 75.7 | 333.6 |  |
| follower level, outputs at 0.9 V (V) | 0.224 | 0.306 | 0.178 | 0.260 | 0.236 | 0.282 | 0.269 | 0.215 |  |
| tail cascode margin, inputs at the follower level (mV) | 100.5 | 184.0 | 227.4 | 313.4 | 16.5 | 72.4 | 69.9 | 342.3 |  |
| least cascode current, steered (uA) | 12.1 | 20.3 | 11.7 | 19.3 | 12.4 | 18.9 | 20.0 | 15.7 | above 0 (R9) |
| CMFB tail margin, output 0.4 V (mV) | 251 | 182 | 251 | 182 | 217 | 179 | 234 | 197 | (S3) |
| CMFB tail margin, output 1.4 V (mV) | 384 | 323 | 383 | 322 | 350 | 319 | 375 | 333 | (S3) |
| sense device margin, output 1.4 V (mV) | 179.3 | 42.2 | 258.7 | 125.7 | 175.7 | 88.9 | 56.2 | 242.1 | (S3) |

Every row of the seven corners that the study repeats holds at all eight corners, except tail_headroom at tt_low and the stretch rows input_noise and fom2, which the seven corners miss as well (signoff/pending). The supply current stays under 393 uA. The phi1 common mode is highest at sf_cold (52.5 mV above 0.9 V), where the CMFB's offset is largest, and stays within the 80 mV of ota_cm_error. CMRR and PSRR are lowest at tt_low (114.1 and 111.8 dB), the corner where the tail cascode is nearest its edge.
