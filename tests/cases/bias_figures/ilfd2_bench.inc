* ilfd2 bench constants for tests/test_bias_figures.py
.param mirror_ratio=8
