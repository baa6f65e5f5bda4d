# Lock rules at a carry

Two lock rules met the carry when the two were merged, and the smoke bench's coarse carry raised lol. A relock with a learned bias locks at its first reversal inside the window, and that short lock also fired after a carry, whose word lands by an estimated step while the gear restarts from its ceiling. The drift rule, which drops lock when the word moves more than register 18 since lock, then dropped it as the gear pulled the word in. The same rule also dropped lock in a slow drift that the gear followed inside the window: a drift of 0.01 ps a cycle on the loop model's fixed half period, 13 fine-2 codes over 400 cycles, lost lock after about 120 cycles with no window sample outside.

Lock now waits for the floor test after a carry, until the next search, and the drift rule's anchor moves to the word at every lock window of decisions while lock is high. The rule then catches a word that moves more than register 18 within one lock window, a frequency step, and a slow drift keeps lock. The smoke bench checks both ways: the 0.01 ps drift keeps lock on all 400 cycles, and a step of 1.5 ps, five fine-2 codes, drops lock within a lock window with lol high and no restart.
