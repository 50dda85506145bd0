# Icarus crashed on a queue inside an automatic task

tb_mash11 first declared its ratio history as a queue (`int history [$]`) local to an automatic task. vvp from Icarus 13.0 ended with a segmentation fault before printing anything.

The queue is now declared at module level, and the testbench runs. Icarus, no corner.
