Each block's shortest testbench was run once at the four crossings of the specification's ranges that the three signed-off corners do not reach. The crossing corners are defined in `crossings/adc.toml` and `crossings/cdac.toml`, outside `signoff/`, and are never run in CI.

| crossing | process | VDDA | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | −40 °C | wcs |
| ff_hot_low | ff | 1.08 V | 125 °C | bcs |
| ss_passives_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_passives_wcs | ff | 1.32 V | 125 °C | wcs |

## What failed, and what was done

The first crossing run of the vcm_source testbench (`signoff sim crossings/adc.toml vcm_source --corner ff_hot_low`) put VCM at 614.2 mV with the weak leg alone, 14 mV above 0.6 VREF, against 602.6 mV at tt. The divider's foot, a stack of four 0.3 µm NMOS whose gates sit at VDDA, had about 14 kΩ of on-resistance at 1.08 V and 125 °C, below the tap. The foot is now two 0.6 µm devices (the fast leg's copy scaled with it) and a 6 kΩ rppd trim below the tap restores the ratio. The case is kept as the project row `vcm_level` on the vcm_source testbench, at VDDA 1.08 V and 1.32 V at each signed-off corner, with a limit of 10 mV. After the change the vcm_source testbench gives 0.3 to 4.9 mV at the crossings, and `vcm_level` is met at 4.9 mV (ff_hot at 1.08 V).

The first crossing run with the drawn comparator stopped on "timestep too small" at the second clock edge of both comparator testbenches at ss_passives_bcs (`signoff sim crossings/adc.toml comparator comparator_noise --corner ss_passives_bcs`), where the schematic comparator had passed. Both testbenches now hold the time step at 10 ps instead of 20 ps and feed the clock through 50 Ω, and the comparator then decides in 3.51 ns with no wrong decision there.

Every other row of the block testbenches was met at every crossing in the run below, except sampler_stress and its stretch companion sampler_stress_vds, which miss there as they do at the signed-off corners (see `signoff/pending`). `vcm_level` and `half_level` also run their two supply ends at each crossing, so their worst figures there are double crossings. The rows listed are the block testbenches' own rows. The converter testbenches (convert, wakeup, wake_tone, stress_modes, powerdown) were not run at the crossings, because each takes 4 to 9 minutes and the blocks they combine were run there one by one.

The drawn cdac was not run at the crossings. The array contains no transistor, so the crossings only pair its capacitor corners with the other temperature, and its figures moved by less than 0.06 unit of p between the three signed-off corners.