# Design failures

Each entry: what failed, its cause, and the fix. Newest last.

