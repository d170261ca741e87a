# sampler_stress, attempt 1: the first-cut sampler

The row takes the largest voltage between the listed terminals of every device of both samplers (gate against drain and gate against source, off devices included) over VDDA, across conversions, a long idle and three power-down edges, in the sampler testbench. Its limit is 1.0.

The first cut had the boost capacitors' bottom plates grounded by single devices driven straight from the logic's buffered edges, and the reset switches closed in power-down with their gates pulled to VDDA.

Result, CI run on a fresh clone of commit 7b4575d: 1.167 to 1.356 over the three corners. The largest voltages were on the weakly held boost nodes and on the sampling gate against its own boost plate when the bottom plate was grounded before the gate had fallen.
