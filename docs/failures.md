# Design failures

Each design failure met while building humwell: what was seen, its cause, and the fix. Newest
last. A failure that is not fixed yet says so and names its row in signoff/pending.

