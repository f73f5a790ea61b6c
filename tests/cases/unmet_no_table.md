# test case: no table

Everything is met.
