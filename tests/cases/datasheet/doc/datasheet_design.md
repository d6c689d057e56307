# Test sheet

Run: {{run}}

## Results

{{results}}

{{power}}

{{jitter}}

{{plan}}

{{sweep_mtie}}

{{sweep_jitter}}

From {{sweep_run}}.

{{tuning}}

## Open items

{{open}}
