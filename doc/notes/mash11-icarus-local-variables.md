# Icarus crash on loop-local variables

The first version of the modulator's known-answer testbench made vvp (Icarus 13.0) stop with a segmentation fault before it printed anything. The cause was variables declared inside `for` loop bodies of automatic tasks and functions, one of which waits on clock edges. We moved every such declaration to the top of its task or function, and the bench now runs to the end. Testbenches that Icarus runs should keep their locals at the top.
