Bench times
===========

BENCH_TIMES_TEXT
