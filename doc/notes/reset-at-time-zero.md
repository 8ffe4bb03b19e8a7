# Controller unknown after a reset held from time zero

## Failure

A first try of the reset test set rst_n low with a declaration initialiser (`logic rst_n = 1'b0;`). Every output of the test controller was then X at 1 ns and stayed X until the first rising edge of clk, although rst_n was low throughout. With rst_n driven low from an initial block at time zero, every output was 0 at 1 ns.

## Cause

The bench, not the controller. Icarus applies a declaration initialiser before the always_ff blocks start to wait on `negedge rst_n`, so the change from X to 0 at time zero reaches no flop. The first rising edge of clk then finds rst_n low and resets them. A flop with an asynchronous reset in silicon has no such window.

## Fix

The reset test drives rst_n low from an initial block at time zero and counts unknown outputs from 1 ns. Note that this ordering is Icarus's own. If a later simulator version starts the initial block first, the test will report every output as unknown, which fails the row rather than hiding a fault.
