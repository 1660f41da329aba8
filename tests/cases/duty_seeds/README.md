# Source documents

A made-up index for the copy tool's test.

| title | authors | file |
|---|---|---|
| A Tiny Note on 8T-SRAM Read Ports | ember-margin tests | tiny-note.md |
