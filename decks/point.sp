{#- Setting outermost: reset rebuilds the circuit at the deck's supply and 27 C. #}
alterparam {{ cell }} dl = {{ setting.dl }}
alterparam {{ cell }} dvt = {{ setting.dvt }}
reset
alter vvdd dc = {{ vdd }}
option temp = {{ temperature }}
