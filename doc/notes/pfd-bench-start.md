# Operating point at ss and -40 C

At ss, 1.14 V and -40 °C, a crossing outside the signoff corners, the transient's operating point failed with a timestep error on node ref before the first step. The flops have no defined state at the operating point and the solver did not find one. A `.nodeset` of ref, fb, up and dn to 0 V gives it a start, and the crossing then runs with every window case correct. A 1 TΩ shunt on every node also worked and was not kept, because it changes every node of the deck.
