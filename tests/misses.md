# Misses

Test cases of our own that fail today. Each is a strict xfail that names its miss.

None at present.
