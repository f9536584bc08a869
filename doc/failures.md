# Design failures

Each entry gives the failure, its cause and the fix.
