"""dilnac measurement library, on numpy and the standard library.

raw      read_raw, find_plot, Plot, RawFileError: ngspice raw files
twotone  tone_amplitudes, mixing_products, two_tone_iip3, two_tone_iip2, SlopeError
noise    noise_factor, average_nf_db, contributions, integrated_contributions
opcheck  check_log, check_op, run_checks; `python3 -m rfmeas.opcheck OP_RAW LOG RULES`
post     each deck bench's figures; `python3 -m rfmeas.post BENCH`
deck     compose, run: a plain deck of benches/ as a command bench's run
iip2_tran  the transistor IIP2 of one draw, both sources (the command bench is model.iip2_tran)
"""
