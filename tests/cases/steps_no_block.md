# Steps

The results are not written yet.
