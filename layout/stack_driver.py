"""Driver stack layout: the stack column with this stack's sizes."""
from stack_column import draw

# device sizes, as in spice/stack_driver.sp
NX = 1
CK2_SIDE = 4.35
CK3_SIDE = 2.24
RFEED_W = 0.5
RFEED_L = 4.0

# buses for the average current at compress's top step, at trim 111 (109.4 %) with 20 % more: 8.79 mA
# at fast_hot (schematic), against 7.1 mA into a 3:1 load; Metal2 strap from each instance at 2 mA/um
STACK_MA = 8.79 * 1.094 * 1.2
NECK = 0.6

if __name__ == "__main__":
    draw("stack_driver", "layout/stack_driver.py", NX, CK2_SIDE, CK3_SIDE, RFEED_W, RFEED_L, STACK_MA, NECK)
