# no clock tree
# the clocks are removed before the placement's repair, which then buffers the wide gated nets
# (the sequence and its groups, the upper count and timer bits) like any other net, and again
# before the tree builder, which then finds no clock; post_cts.tcl reads them again. The nets that run at the full clk rate
# during a conversion (the root, the window synchroniser and each cascade level) have four
# sinks at most and stay unbuffered, because a tree on them would cost more power than the
# conversion's budget
delete_clock [all_clocks]
