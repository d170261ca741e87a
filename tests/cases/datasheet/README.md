Made-up inputs for tests/test_datasheet.py, shaped like the outputs of a signoff run: values.csv as signoff writes it, dnl_worst.csv and spectrum_fs2.csv as the model testbench writes them, and wakeup_waves.txt as the wakeup testbench's wrdata writes it. None of their values was simulated.
