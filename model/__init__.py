"""nova-hush behavioural model: one file a mechanism (architecture, section "Loop")."""
