# Test layouts of meas/rules.py

Each `*.txt` here describes one small layout; tests/test_rules.py builds it as a GDS in a temporary folder at test
time (no GDS is committed) and checks what meas.rules finds on it. Lengths are in um (1 nm grid).

    LAYER[+LAYER...] X1 Y1 X2 Y2   a box on each named layer (Activ Cont nSD nSD_block pSD NWell PWell_block
                                   Metal1 .. Metal5 TopMetal2 IND; the test holds its own table of the kit's numbers)
    expect FIGURE VALUE [TOL]      a printed figure (exact without TOL)
    absent FIGURE                  a figure that must not be printed
    place RULE X Y [TOL]           one violation and its place (centre of the violating area; TOL 0.01 um unless
                                   given); the places listed are all the places there may be
    fails                          the check must refuse the layout (exit 1, nothing printed)
    each N N ...                   run once for each N, with MetalN, mN_ and MN. written for N
    xfail REASON                   a listed miss: the case stays in and is expected to fail, for REASON

The boxes go into a cell `case`; the top cell `top` holds one instance of it, once as drawn and once each mirrored
left to right and rotated by 90 and 270 degrees (places turned with it), so that each layout is seen in both orders
left-right and above-below, through one level of hierarchy.
