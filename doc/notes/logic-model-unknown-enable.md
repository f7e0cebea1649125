# logic: ring model hung at time zero

## What failed

The first closed-loop run hung at time zero without printing anything.

## Cause

The ring enable is unknown until the logic's reset takes effect. The ring model treated an unknown
enable as running, read the frequency of an unknown band as zero and scheduled its next edge after
an infinite half period.

## Fix

The ring model runs only while its enable is exactly 1 and waits for that otherwise.
