# make loop on a fresh clone

## Failure

On a fresh clone with an empty HOME, `make loop` stopped on "No module named scipy". Only .ci/run
made build/venv, so neither of the README's two commands worked on a new machine, and a designer who
followed the README never reached the bench.

## Fix

The Makefile makes build/venv itself: every target that runs Python (test, pytest, signoff, bench,
loop, fit and the sweeps) depends on build/venv/ready, which runs `python3 -m venv` and installs
requirements.txt, and puts the venv first on PATH, so the benches that signoff starts as python3 use
it as well. .ci/run only installs the system packages and calls `make test` (f46e9d3).

`make pytest` on a fresh clone with an empty HOME made the venv and passed, and the clean-clone CI
run that the README names ran `make test` the same way. `make loop` on a fresh clone of 38e6735, with
an empty HOME and no venv, made the venv, ran the loop bench at tt (lock error 1.183 ps, model
agreement 7.38 %) and drew doc/lock_tt.png, and exited 0.
