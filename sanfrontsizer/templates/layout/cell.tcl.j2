# {{ cell }} for magic 8.3 on sky130A, {{ "%.3f"|format(width_um) }} x {{ "%.3f"|format(height_um) }} um
{% for comment in comments %}
# {{ comment }}
{% endfor %}
snap internal
drc off

# a stale copy on disk would be loaded in place of a new cell
foreach name {{ "{" }}{{ saves|join(" ") }}{{ "}" }} {file delete -force $name.mag}

# device cells
{% for variant in variants %}
set made [{{ variant.command }}]
if {$made ne "{{ variant.name }}"} {puts "LAYOUT ERROR: the generator named a cell $made, not {{ variant.name }}"}
{% endfor %}
{% if turned %}

# turned device cells
{% for cell in turned %}
load {{ cell.name }}
box values 0 0 0 0
getcell {{ cell.base }} 90 child 0 0 parent 0 0
{% endfor %}
{% endif %}

# guard rings
{% for ring in rings %}
load {{ ring.name }}
{% for line in ring.lines %}
{{ line }}
{% endfor %}
{% endfor %}

# top cell
load {{ cell }}
{% for line in instances %}
{{ line }}
{% endfor %}
{% for line in paint %}
{{ line }}
{% endfor %}

# ports
{% for label in labels %}
box values {{ label.box }}
label {{ label.name }} c {{ label.layer }}
port make {{ label.index }}
{% endfor %}

# output
{% for name in saves %}
load {{ name }}
save {{ name }}
{% endfor %}
load {{ cell }}
gds write {{ cell }}
puts "LAYOUT DONE {{ cell }}"
quit -noprompt
