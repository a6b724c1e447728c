"""Driver stack layout: the stack column with this stack's sizes."""
from stack_column import draw

# device sizes, as in spice/stack_driver.sp
NX = 1
CK2_SIDE = 4.355
CK3_SIDE = 2.24
RFEED_W = 0.5
RFEED_L = 4.0

# DC current with 20% margin, and the Metal2 strap from each instance (2 mA/um)
STACK_MA = 6 * 1.2
NECK = 0.6

if __name__ == "__main__":
    draw("stack_driver", "layout/stack_driver.py", NX, CK2_SIDE, CK3_SIDE, RFEED_W, RFEED_L, STACK_MA, NECK)
