* sample top for the loop bench's port reader
.subckt sample_top ref go
+ f2_0 f2_1 f2_2 clk
+ vdd vss vddo vsso
+ WIDTH=2
xgate ref go inner vdd vss gate_cell
r1 inner clk 1k $ a comment naming other_node
.ends sample_top

.subckt other ref
r2 ref other_inner 1k
.ends other
