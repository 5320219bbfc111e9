# Rows through the hand pair

[[design_path]]
name = "pair_a0_y0"
design = "hand_pair"
from = "a[0]"
to = "y[0]"
sense = "positive"
held = {"a[1]" = 0, b = 1}

[[design_path]]
name = "pair_a0_y1"
design = "hand_pair"
from = "a[0]"
to = "y[1]"
sense = "positive"
held = {"a[1]" = 1, b = 0}
