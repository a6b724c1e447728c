"""Output stack layout: the stack column with this stack's sizes."""
from stack_column import draw

# device sizes, as in spice/stack_output.sp
NX = 2
CK2_SIDE = 7.26
CK3_SIDE = 4.49
RFEED_W = 1.0
RFEED_L = 4.0

# DC current with 20% margin, and the Metal2 strap from each instance (2 mA/um)
STACK_MA = 20 * 1.2
NECK = 1.0

if __name__ == "__main__":
    draw("stack_output", "layout/stack_output.py", NX, CK2_SIDE, CK3_SIDE, RFEED_W, RFEED_L, STACK_MA, NECK)
