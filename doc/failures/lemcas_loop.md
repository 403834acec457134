# lemcas_loop design failures

## Parameter file read as empty under Verilator

The first parameter reader split each line with `$sscanf(line, "%s %g %s", ...)`. Icarus returns the number of fields matched, but Verilator returned -1 for that format, so every line was skipped and each run stopped with "has no value" for the first parameter. The reader now splits the line into words itself, checks that there are exactly two and that the second is a number, and converts only that word with `$sscanf(word, "%g", value)`. A missing, repeated, unknown or garbled entry still stops the run with $fatal (tests/test_model_loop.py).
