"""Output stack layout: the stack column with this stack's sizes."""
from stack_column import draw

# device sizes, as in spice/stack_output.sp
NX = 2
CK2_SIDE = 5.11      # 40.0 fF and 4.0 fF: chosen at the worst 3:1 phase on the extracted core (runs/ck_vswr.log)
CK3_SIDE = 1.58
RFEED_W = 1.0
RFEED_L = 4.0

# buses for the highest average current under drive, at trim 111 (109.4 %) with 20 % more: 34.5 mA
# into a 3:1 load at 90 deg at fast_hot (vswr, schematic), against 26.1 mA at compress's top step
# there; Metal2 strap from each instance at 2 mA/um
STACK_MA = 34.5 * 1.094 * 1.2
NECK = 1.5

if __name__ == "__main__":
    draw("stack_output", "layout/stack_output.py", NX, CK2_SIDE, CK3_SIDE, RFEED_W, RFEED_L, STACK_MA, NECK)
