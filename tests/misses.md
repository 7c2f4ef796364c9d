# Misses

Test cases of our own that fail today. Each is a strict xfail that names its miss.

- tests/test_centroid.py::test_half_step_limit_passes_offset_layout: the half-step centroid limit passes ABBA over BABA, whose centroids are half a pitch apart.
- tests/test_centroid.py::test_step_larger_than_pitch: the step given to the centroid check is not compared with the placement pitch, so a large step passes AABB over AABB.
