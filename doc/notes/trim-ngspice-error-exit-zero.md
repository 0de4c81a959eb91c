# trim bench: an ngspice error in .control leaves exit status 0

Cause: a trial deck of benches/trim.py that wrote `wrdata ... i(itest)` (a current
source's current, which is no vector) ran to the end with exit status 0; ngspice printed
`Error: no such function as i, or i(itest) is not available.` and wrote a data file
without the vector. A bench that trusted the exit status, or a data file with the right
name, would have read the wrong columns as the flag.

Fix: `run_deck` deletes each data file before the run, then fails the run on a non-zero
exit status, on any log line that ends a run (`Error`, `error:`, `fatal`, `timestep too
small`, `simulation(s) aborted`, `no such vector`, `can't find`, `cannot open`), on a
log without `Doing analysis at TEMP` or at another temperature than the deck's, and on a
missing data file; `read_wrdata(..., nvec=2)` then refuses a file with the wrong number of
vectors, and each file carries v(vdd), checked against the supply the deck should have.
tests/test_trim_script.py covers these refusals.
