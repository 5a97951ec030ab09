A sign-off run's folder in miniature, written by hand for tests/test_run_values.py (not from a
run): spec/values.csv with one row at every corner, and the model bench's logs at the plain and
the doubled-load points, where lock_us is printed at tt only and the bench's sentence for a
flag that rose before 64 cycles within +-20 ps stands at ss and ff.
