# Design notes: what failed, why, and the fix

Each entry: what failed, its cause, the fix, and the run that showed it. Newest last.

