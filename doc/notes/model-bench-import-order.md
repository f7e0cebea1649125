# model: bench model importing itself

## What failed

Once bench/model.py imported bench/div.py and bench/rnloop.py, `from model import loop` failed with
a circular import of bench/model.py.

## Cause

bench/div.py puts bench/ first on the module path when it is imported. A later `import model` then
finds bench/model.py, not the model package at the project root.

## Fix

bench/model.py imports the model package before bench/div.py, with a comment saying why, and
bench/rnloop.py leaves the module path alone.
