* {{ name }}: {{ guard }} guard ring
.subckt {{ name }} {{ ports }}
.ends {{ name }}
