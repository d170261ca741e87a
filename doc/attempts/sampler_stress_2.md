# sampler_stress, attempt 2: ordered boost grounds, reset switches open in power-down

Each boost ground was made the inverse of its enable 1 to 2 ns late on both edges, through an rppd and cap_cmim delay and a strong inverter, so that no bottom plate is grounded before its gate has fallen or let go before its gate has risen. The reset switches were left open in power-down, with stacked leakers taking the top and LSB nodes down with VCM, and tracking was delayed about 3 ns after sample rises.

Result, CI run on a fresh clone of commit c63593c: 1.060 (ff_hot), 1.080 (tt), 1.104 (ss_cold). What was left were bumps beyond the rails on logic nodes (ron_b 112 mV below VSS at ss_cold as pd_b fell while the NAND's pull-down stack let go, sample_b 80 mV above VDDA on the logic's 100 ps edge), bumps on the reset gates as their pass devices turn on, and the LSB node 1.106 V above an off LSB reset gate in full-scale conversions at ss_cold.
